* column_upset: 1.1 Qc n-drain strike on the far cell of column_core alone

.include ../spice/column_core.spice
.include ../build/bench/bias.spice

vsupply VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS VBN VBP bias

* column idle: word lines low, bitlines precharged, trims at the top codes (VDD 15, GND 10)
x1 VDD VSS BL BLB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VBN VBP RBYP WEC MASK CAL CLR
+ TP0 TP1 TP2 TP3 TN0 TN1 TN2 TN3 FP FN FLAG column_core
rbl VDD BL 2k
rblb VDD BLB 2k
rrbyp RBYP VSS 1k
rwec WEC VSS 1k
rmask MASK VSS 1k
rcal CAL VSS 1k
rtp0 TP0 VDD 1k
rtp1 TP1 VDD 1k
rtp2 TP2 VDD 1k
rtp3 TP3 VDD 1k
rtn0 TN0 VSS 1k
rtn1 TN1 VDD 1k
rtn2 TN2 VSS 1k
rtn3 TN3 VDD 1k
vclr clr_in VSS pwl(0 0 1 0)
rclr clr_in CLR 1k
cflag FLAG VSS 8f

* n-drain strike on the far cell holding 1, off until a run sets it
in_q x1.xcell15.q VSS exp(0 0 1u 10p 1u 100p)

* odd words hold 1 and even words 0, the far cell 1
.ic v(x1.xcell0.q)=0 v(x1.xcell0.qb)={vdd} v(x1.xcell1.q)={vdd} v(x1.xcell1.qb)=0
.ic v(x1.xcell2.q)=0 v(x1.xcell2.qb)={vdd} v(x1.xcell3.q)={vdd} v(x1.xcell3.qb)=0
.ic v(x1.xcell4.q)=0 v(x1.xcell4.qb)={vdd} v(x1.xcell5.q)={vdd} v(x1.xcell5.qb)=0
.ic v(x1.xcell6.q)=0 v(x1.xcell6.qb)={vdd} v(x1.xcell7.q)={vdd} v(x1.xcell7.qb)=0
.ic v(x1.xcell8.q)=0 v(x1.xcell8.qb)={vdd} v(x1.xcell9.q)={vdd} v(x1.xcell9.qb)=0
.ic v(x1.xcell10.q)=0 v(x1.xcell10.qb)={vdd} v(x1.xcell11.q)={vdd} v(x1.xcell11.qb)=0
.ic v(x1.xcell12.q)=0 v(x1.xcell12.qb)={vdd} v(x1.xcell13.q)={vdd} v(x1.xcell13.qb)=0
.ic v(x1.xcell14.q)=0 v(x1.xcell14.qb)={vdd} v(x1.xcell15.q)={vdd} v(x1.xcell15.qb)=0
.ic v(FP)=0 v(FN)=0

.control
set num_threads=1
save FLAG x1.xcell15.q

* Vectors that outlive a run are made here, before the first tran, so that they stay in the
* const plot.
foreach name vd half low high step charge amp ts before after hit detect_ns qc_n_fc
  let $name = 0
end
let vd = @vsupply[dc]
let half = vd / 2
let low = 4e-15
let high = 200e-15
let step = 0

* bisect the n-drain critical charge of the far cell within 2%
echo "column_upset: bisecting the n-drain critical charge"
while step lt 8
  let charge = sqrt(low * high)
  let amp = charge / 90e-12
  alter @in_q[exp] = [ 0 $&amp 1n 10p 1n 100p ]
  tran 10p 5n
  if v(x1.xcell15.q)[length(time)-1] lt half
    let high = charge
  else
    let low = charge
  end
  let step = step + 1
end
let qc_n_fc = high * 1e15
echo "qc_n_fc = $&qc_n_fc"

* strike 1.1 Qc at 1.5 ns after a clear; a missing flag prints no delay
let charge = 1.1 * high
let amp = charge / 90e-12
alter @in_q[exp] = [ 0 $&amp 1.5n 10p 1.5n 100p ]
alter @vclr[pwl] = [ 0 0 0.2n 0 0.3n $&vd 0.6n $&vd 0.7n 0 ]
let ts = 1.5e-9
tran 20p 5n
let before = 0
let after = 0
meas tran before find v(FLAG) at=1.45n
meas tran after find v(FLAG) at=4.5n
if before gt half | after lt half
  echo "column_upset: 1.1 Qc strike missed"
else
  let hit = (v(FLAG) lt half) * (time ge ts) * (time le ts + 3e-9)
  let detect_ns = (vecmax(time * hit) - ts) * 1e9
  echo "detect_ns = $&detect_ns"
end
.endc
.end
