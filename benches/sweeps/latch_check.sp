* latch_check: flag latch reset pulse, set delay, set under a held clear, clear after FIRE falls

vsupply VDD 0 {vdd}
vss VSS 0 0

* the latch with its pin load: 8 fF of wire and a kit buffer
xfl VDD VSS FIREP FIREN MASK CLR FP FN FLAG flag_latch
cflag FLAG VSS 8f
xpin FLAG VSS VSS VDD VDD flag_pin sky130_fd_sc_hd__buf_1

* inputs through kit buffers
vfirep firep_in VSS 0
vfiren firen_in VSS pwl(0 0 1 0)
vmask mask_in VSS 0
vclr clr_in VSS pwl(0 0 1 0)
xbp firep_in VSS VSS VDD VDD FIREP sky130_fd_sc_hd__buf_1
xbn firen_in VSS VSS VDD VDD FIREN sky130_fd_sc_hd__buf_1
xbm mask_in VSS VSS VDD VDD MASK sky130_fd_sc_hd__buf_1
xbc clr_in VSS VSS VDD VDD CLR sky130_fd_sc_hd__buf_1

* the latch starts clear
bsfp FP VSS i = max(0, 1 - time / 5e-12) * v(FP) / 2e3
bsfn FN VSS i = max(0, 1 - time / 5e-12) * v(FN) / 2e3

.control
set num_threads=1
foreach name vd half t_a t_b width delay flag_set flag_clr hit
  let $name = 0
end
let vd = @vsupply[dc]
let half = vd / 2

* FIREN pulses high from 10 ns to 18 ns, as a flag whose FIRE lasts 8 ns. CLR rises at 2 ns
* (reset pulse width), is held high from 30 ns to 50 ns while FIREN pulses again at 40 ns
* (set dominates), and rises again at 70 ns, 20 ns after that flag's FIRE has fallen.
alter @vfiren[pwl] = [ 0 0 10n 0 10.1n $&vd 18n $&vd 18.1n 0 40n 0 40.1n $&vd 48n $&vd 48.1n 0 ]
alter @vclr[pwl] = [ 0 0 2n 0 2.1n $&vd 5n $&vd 5.1n 0 30n 0 30.1n $&vd 50n $&vd 50.1n 0 70n 0 70.1n $&vd 73n $&vd 73.1n 0 ]
tran 5p 80n

echo "latch_check: reset pulse on the rising edge of CLR"
let hit = (v(xfl.rstb) lt half) * (time gt 1n) * (time lt 8n)
let t_a = vecmin(time + 1 - hit)
let t_b = vecmax(time * hit)
let width = (t_b - t_a) * 1e9
echo "reset_pulse_ns = $&width"

echo "latch_check: set delay from FIREN to FN and to FLAG"
meas tran t_a when v(FIREN)=half rise=1
meas tran t_b when v(FLAG)=half rise=1
let delay = (t_b - t_a) * 1e9
echo "set_delay_flag_ns = $&delay"
meas tran t_b when v(FN)=half rise=1
let delay = (t_b - t_a) * 1e9
echo "set_delay_fn_ns = $&delay"

echo "latch_check: a flag raised while CLR is held high"
meas tran flag_set find v(FLAG) at=49n
let flag_set = flag_set gt half
echo "flag_under_held_clear = $&flag_set"

echo "latch_check: a clear 20 ns after FIRE has fallen"
meas tran flag_clr find v(FLAG) at=78n
let flag_clr = flag_clr lt half
echo "cleared_after_fire = $&flag_clr"
.endc

.end
