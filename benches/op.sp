abaxo op: node levels and saturation margins
.include cells/abaxo_lna.spice

vdd vdd 0 {vdd}
rsource 0 port 50
cblock port in 10n
cpad in 0 200f
xdut in out vdd 0 abaxo_lna
cload out 0 250f

.control
op
echo "v_in = $&v(in)"
echo "v_s = $&v(xdut.xcore.s)"
echo "v_g3 = $&v(xdut.xcore.g3)"
echo "v_gb = $&v(xdut.xcore.gb)"
echo "v_out = $&v(out)"
echo "v_d2 = $&v(xdut.xcore.xcancel.d2)"
echo "v_vc = $&v(xdut.xcore.xcancel.vc)"
echo "v_ib_inv = $&v(xdut.ib_inv)"
echo "v_ib_pu = $&v(xdut.ib_pu)"
echo "v_vb4 = $&v(xdut.xcore.vb4)"

* servo error, s less its replica level
let servo_error = (v(xdut.xcore.s) - v(xdut.xcore.xcancel.vr3)) * 1e3
echo "servo_error_mv = $&servo_error"

* branch currents
let i2 = @m.xdut.xcore.xcancel.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let i3 = @m.xdut.xcore.xcancel.xm3.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let i4 = @m.xdut.xcore.xcancel.xm4.msky130_fd_pr__pfet_01v8[id] * 1e3
let iinv = @m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8[id] * 1e3
let isink = @m.xdut.xcore.xbuffer.xms.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
echo "i2_ma = $&i2"
echo "i3_ma = $&i3"
echo "i4_ma = $&i4"
echo "i_inverter_ma = $&iinv"
echo "i_sink_ma = $&isink"

* m3's gate level and its feed from lna_bias
let g3_under_rail = (v(vdd) - v(xdut.xcore.g3)) * 1e3
echo "g3_under_rail_mv = $&g3_under_rail"
let i_m3_feed = abs(@m.xdut.xbias.xom3.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "i_m3_feed_ua = $&i_m3_feed"
let margin_m3_feed = (abs(@m.xdut.xbias.xom3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xom3.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m3_feed_mv = $&margin_m3_feed"

* drain-source voltage above saturation
let margin_mn = (abs(@m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_mn_mv = $&margin_mn"
let margin_mp = (abs(@m.xdut.xcore.xmatch.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmatch.xmp.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_mp_mv = $&margin_mp"
let margin_m2 = (abs(@m.xdut.xcore.xcancel.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcancel.xm2.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_m2_mv = $&margin_m2"
let margin_m2c = (abs(@m.xdut.xcore.xcancel.xm2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcancel.xm2c.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_m2c_mv = $&margin_m2c"
let margin_m3 = (abs(@m.xdut.xcore.xcancel.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcancel.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m3_mv = $&margin_m3"
let margin_m4 = (abs(@m.xdut.xcore.xcancel.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcancel.xm4.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m4_mv = $&margin_m4"
let margin_tail = (abs(@m.xdut.xcore.xcancel.xst.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcancel.xst.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_servo_tail_mv = $&margin_tail"
let margin_pair = (abs(@m.xdut.xcore.xcancel.xsb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcancel.xsb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_servo_pair_mv = $&margin_pair"
let margin_load = (abs(@m.xdut.xcore.xcancel.xslb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcancel.xslb.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_servo_load_mv = $&margin_load"
let margin_follower = (abs(@m.xdut.xcore.xbuffer.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xbuffer.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_follower_mv = $&margin_follower"
let margin_sink = (abs(@m.xdut.xcore.xbuffer.xms.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xbuffer.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_sink_mv = $&margin_sink"

* cascodes of the bias sinks
let margin_xoinvc = (abs(@m.xdut.xbias.xoinvc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xoinvc.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_xoinvc_mv = $&margin_xoinvc"
let margin_xopuc = (abs(@m.xdut.xbias.xopuc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xopuc.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_xopuc_mv = $&margin_xopuc"

* transconductances
let gmn_ms = @m.xdut.xcore.xmatch.xmn.msky130_fd_pr__nfet_01v8[gm] * 1e3
echo "gmn_ms = $&gmn_ms"
let gmp_ms = @m.xdut.xcore.xmatch.xmp.msky130_fd_pr__pfet_01v8[gm] * 1e3
echo "gmp_ms = $&gmp_ms"
let gm2_ms = @m.xdut.xcore.xcancel.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e3
echo "gm2_ms = $&gm2_ms"
let gm3_ms = @m.xdut.xcore.xcancel.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
echo "gm3_ms = $&gm3_ms"
let gm2_gm3 = gm2_ms / gm3_ms
echo "gm2_gm3 = $&gm2_gm3"
.endc
.end
