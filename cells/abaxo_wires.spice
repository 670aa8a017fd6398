.subckt abaxo_wires in tap y s out vss
cin in vss 60f
ctap tap vss 60f
cy y vss 40f
cs s vss 80f
cout out vss 40f
.ends
