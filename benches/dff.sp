dff bench: clock to q, q held through clk's rise, and the setup time
* drivers invert: clk = not ack, d = not ad
vdd vdd 0 {vdd}
vck ack 0 0
vd ad 0 0
xdck ack clk vdd 0 inv
xdd ad d vdd 0 inv
xdut d clk q vdd 0 dff
xload q ql vdd 0 inv

.control
set num_threads=1
op
let vtop = v(vdd)
let vhalf = vtop / 2
set vtop = "$&vtop"
set vhalf = "$&vhalf"
* clk: rises 5, 25, 45, 65 ns; falls 15, 35, 55, 75 ns
alter @vck[pwl] = [ 0 $vtop 5n $vtop 5.1n 0 15n 0 15.1n $vtop 25n $vtop 25.1n 0 35n 0 35.1n $vtop 45n $vtop 45.1n 0 55n 0 55.1n $vtop 65n $vtop 65.1n 0 75n 0 75.1n $vtop ]

* clock to q and hold: d pulses while clk is high
alter @vd[pwl] = [ 0 0 20n 0 20.1n $vtop 27n $vtop 27.1n 0 30n 0 30.1n $vtop 40n $vtop 40.1n 0 47n 0 47.1n $vtop 50n $vtop 50.1n 0 ]
tran 5p 65n
* clock to q at the falls of 35 and 55 ns
meas tran t_ck2 when v(clk)=$vhalf fall=2
meas tran t_q_f when v(q)=$vhalf fall=1 td=33n
meas tran t_ck3 when v(clk)=$vhalf fall=3
meas tran t_q_r when v(q)=$vhalf rise=1 td=53n
let t_cq_fall_ns = (t_q_f - t_ck2) * 1e9
let t_cq_rise_ns = (t_q_r - t_ck3) * 1e9
print t_cq_rise_ns t_cq_fall_ns
* q held while clk is high
meas tran q_hi find v(q) at=25n
meas tran q_lo find v(q) at=45n
let dq_hi = abs(v(q) - q_hi)
let dq_lo = abs(v(q) - q_lo)
meas tran g_hi max dq_hi from=25n to=35n
meas tran g_lo max dq_lo from=45n to=55n
let rise_glitch_mv = 1000 * (g_hi + g_lo + abs(g_hi - g_lo)) / 2
print rise_glitch_mv

* set-up search, d rising and falling
* Every point stays on the 5 ps grid: an edge time off it can stop ngspice's
* transient at the edge with "timestep too small".
set r_hi = 5e-9
set r_lo = -7.8e-9
set f_hi = 5e-9
set f_lo = -7.8e-9
set step = 0
set found = 0
while $step lt 10
  if $step eq 0
    set s_r = $r_hi
    set s_f = $f_hi
  else
    if $step eq 1
      set s_r = $r_lo
      set s_f = $f_lo
    else
      let mid_r = ($r_hi + $r_lo) / 2
      let mid_f = ($f_hi + $f_lo) / 2
      set s_r = "$&mid_r"
      set s_f = "$&mid_f"
    end
  end
  let t_up = 35e-9 - $s_r
  let t_up2 = t_up + 0.1e-9
  let t_dn = 75e-9 - $s_f
  let t_dn2 = t_dn + 0.1e-9
  set t_up = "$&t_up"
  set t_up2 = "$&t_up2"
  set t_dn = "$&t_dn"
  set t_dn2 = "$&t_dn2"
  alter @vd[pwl] = [ 0 $vtop $t_up $vtop $t_up2 0 $t_dn 0 $t_dn2 $vtop ]
  tran 5p 86n
  meas tran su_ck_r when v(clk)=$vhalf fall=2
  meas tran su_ck_f when v(clk)=$vhalf fall=4
  meas tran su_d_r when v(d)=$vhalf rise=1
  meas tran su_d_f when v(d)=$vhalf fall=1
  meas tran su_q44 find v(q) at=44n
  meas tran su_q64 find v(q) at=64n
  meas tran su_q85 find v(q) at=85n
  let caught_r = su_q44 gt $vhalf
  let caught_f = (su_q64 gt $vhalf) * (su_q85 lt $vhalf)
  let su_r = (su_ck_r - su_d_r) * 1e9
  let su_f = (su_ck_f - su_d_f) * 1e9
  if $step eq 0
    if caught_r * caught_f eq 0
      break
    end
    set best_r = "$&su_r"
    set best_f = "$&su_f"
  else
    if $step eq 1
      if caught_r + caught_f gt 0
        break
      end
    else
      if caught_r eq 1
        set r_hi = $s_r
        set best_r = "$&su_r"
      else
        set r_lo = $s_r
      end
      if caught_f eq 1
        set f_hi = $s_f
        set best_f = "$&su_f"
      else
        set f_lo = $s_f
      end
      let width = ($r_hi - $r_lo) + ($f_hi - $f_lo)
      if width lt 0.1001e-9
        set found = 1
        break
      end
    end
  end
  let next = $step + 1
  set step = "$&next"
end
if $found eq 1
  let t_setup_rise_ns = $best_r
  let t_setup_fall_ns = $best_f
  let t_setup_ns = (t_setup_rise_ns + t_setup_fall_ns + abs(t_setup_rise_ns - t_setup_fall_ns)) / 2
  print t_setup_rise_ns t_setup_fall_ns t_setup_ns
end
.endc
.end
