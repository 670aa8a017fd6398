lna_bias block testbench

vdd vdd 0 {vdd}
xbias ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd 0 lna_bias

* loads at mid-range
vinv ib_inv 0 {vdd-0.75}
vpu ib_pu 0 {vdd-1.12}
vm2 ib_m2 0 0.625
vcas ib_cas 0 1.025
vm3 ib_m3 0 1.21
vbuf ib_buf 0 1.21

.control
set num_threads=1
save vdd#branch vinv#branch vpu#branch vm2#branch vcas#branch vm3#branch vbuf#branch vdd
save @m.xbias.xs2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xs1.msky130_fd_pr__nfet_01v8[id]

* mid-range
op
let vsup = v(vdd)
let sink_lo = vsup - 0.9
let sink_mid = vsup - 0.75
let sink_hi = vsup - 0.6
set vsup = "$&vsup"
set sink_lo = "$&sink_lo"
set sink_mid = "$&sink_mid"
set sink_hi = "$&sink_hi"

* ib_pu feeds the servo's pfet diode, which sits lower than mp's reference
let pu_lo = vsup - 1.25
let pu_mid = vsup - 1.12
let pu_hi = vsup - 1.0
set pu_lo = "$&pu_lo"
set pu_mid = "$&pu_mid"
set pu_hi = "$&pu_hi"
foreach out inv pu
  let cur = -i(v$out) * 1e6
  set mid_$out = "$&cur"
end
foreach out m2 cas m3 buf
  let cur = i(v$out) * 1e6
  set mid_$out = "$&cur"
end
let idd = -i(vdd) * 1e6 - $mid_m2 - $mid_cas - $mid_m3 - $mid_buf
let startup = abs(@m.xbias.xs2.msky130_fd_pr__pfet_01v8[id]) * 1e6
let inject = abs(@m.xbias.xs1.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo "idd_bias_ua = $&idd"
echo "startup_ua = $&startup"
echo "inject_ua = $&inject"

* low ends of the node ranges
alter vinv dc = $sink_lo
alter vpu dc = $pu_lo
alter vm2 dc = 0.45
alter vcas dc = 0.8
alter vm3 dc = 1.0
alter vbuf dc = 1.0
op
foreach out inv pu
  let cur = -i(v$out) * 1e6
  set lo_$out = "$&cur"
end
foreach out m2 cas m3 buf
  let cur = i(v$out) * 1e6
  set lo_$out = "$&cur"
end

* high ends
alter vinv dc = $sink_hi
alter vpu dc = $pu_hi
alter vm2 dc = 0.8
alter vcas dc = 1.25
alter vm3 dc = 1.42
alter vbuf dc = 1.42
op
foreach out inv pu
  let cur = -i(v$out) * 1e6
  set hi_$out = "$&cur"
end
foreach out m2 cas m3 buf
  let cur = i(v$out) * 1e6
  set hi_$out = "$&cur"
end

* ib_inv at mp's reference level of the op bench at ss_cold, below the low end
alter vinv dc = 0.35
op
let cur = -i(vinv) * 1e6
let drop = (1 - cur / $mid_inv) * 100
echo "ib_inv_0p35v_ua = $&cur"
echo "ib_inv_0p35v_drop_pct = $&drop"

compose mid values $mid_inv $mid_pu $mid_m2 $mid_cas $mid_m3 $mid_buf
compose low values $lo_inv $lo_pu $lo_m2 $lo_cas $lo_m3 $lo_buf
compose high values $hi_inv $hi_pu $hi_m2 $hi_cas $hi_m3 $hi_buf
let change = abs(high - low) / mid * 100
set ua = _ua
set lo_ua = _lo_ua
set hi_ua = _hi_ua
set pct = _change_pct
let index = 0
foreach out inv pu m2 cas m3 buf
  let value = mid[index]
  echo "ib_$out$ua = $&value"
  let value = low[index]
  echo "ib_$out$lo_ua = $&value"
  let value = high[index]
  echo "ib_$out$hi_ua = $&value"
  let value = change[index]
  echo "ib_$out$pct = $&value"
  let index = index + 1
end
let change_max = vecmax(change)
echo "range_change_max_pct = $&change_max"

* supply ramps from 0 V
* The loads ramp in proportion to the supply, so no output pin sits above vdd while it rises.

* 10 us ramp
alter @vdd[pwl] = [ 0 0 10u $vsup ]
alter @vinv[pwl] = [ 0 0 10u $sink_mid ]
alter @vpu[pwl] = [ 0 0 10u $pu_mid ]
alter @vm2[pwl] = [ 0 0 10u 0.625 ]
alter @vcas[pwl] = [ 0 0 10u 1.025 ]
alter @vm3[pwl] = [ 0 0 10u 1.21 ]
alter @vbuf[pwl] = [ 0 0 10u 1.21 ]
tran 0.1u 50u 0 0.1u
let last = length(time) - 1
compose settled values $mid_inv $mid_pu $mid_m2 $mid_cas $mid_m3 $mid_buf
let final = vector(6)
let final[0] = -i(vinv)[last] * 1e6
let final[1] = -i(vpu)[last] * 1e6
let final[2] = i(vm2)[last] * 1e6
let final[3] = i(vcas)[last] * 1e6
let final[4] = i(vm3)[last] * 1e6
let final[5] = i(vbuf)[last] * 1e6
let err = vecmax(abs(final - settled) / settled * 100)
let idd = -i(vdd)[last] * 1e6 - final[2] - final[3] - final[4] - final[5]
let startup = abs(@m.xbias.xs2.msky130_fd_pr__pfet_01v8[id][last]) * 1e6
let inject = abs(@m.xbias.xs1.msky130_fd_pr__nfet_01v8[id][last]) * 1e6
let target = 0.9e-6 * $mid_m3
meas tran ramp10u_t90_s when i(vm3) = $&target rise = 1
let t90_us = ramp10u_t90_s * 1e6
echo "ramp10u_err_pct = $&err"
echo "ramp10u_t90_us = $&t90_us"
echo "ramp10u_idd_bias_ua = $&idd"
echo "ramp10u_startup_ua = $&startup"
echo "ramp10u_inject_ua = $&inject"

* 1 ms ramp
alter @vdd[pwl] = [ 0 0 1m $vsup ]
alter @vinv[pwl] = [ 0 0 1m $sink_mid ]
alter @vpu[pwl] = [ 0 0 1m $pu_mid ]
alter @vm2[pwl] = [ 0 0 1m 0.625 ]
alter @vcas[pwl] = [ 0 0 1m 1.025 ]
alter @vm3[pwl] = [ 0 0 1m 1.21 ]
alter @vbuf[pwl] = [ 0 0 1m 1.21 ]
tran 1u 1.1m 0 1u
let last = length(time) - 1
compose settled values $mid_inv $mid_pu $mid_m2 $mid_cas $mid_m3 $mid_buf
let final = vector(6)
let final[0] = -i(vinv)[last] * 1e6
let final[1] = -i(vpu)[last] * 1e6
let final[2] = i(vm2)[last] * 1e6
let final[3] = i(vcas)[last] * 1e6
let final[4] = i(vm3)[last] * 1e6
let final[5] = i(vbuf)[last] * 1e6
let err = vecmax(abs(final - settled) / settled * 100)
let idd = -i(vdd)[last] * 1e6 - final[2] - final[3] - final[4] - final[5]
let startup = abs(@m.xbias.xs2.msky130_fd_pr__pfet_01v8[id][last]) * 1e6
let inject = abs(@m.xbias.xs1.msky130_fd_pr__nfet_01v8[id][last]) * 1e6
let target = 0.9e-6 * $mid_m3
meas tran ramp1m_t90_s when i(vm3) = $&target rise = 1
let t90_us = ramp1m_t90_s * 1e6
echo "ramp1m_err_pct = $&err"
echo "ramp1m_t90_us = $&t90_us"
echo "ramp1m_idd_bias_ua = $&idd"
echo "ramp1m_startup_ua = $&startup"
echo "ramp1m_inject_ua = $&inject"
.endc

.end
