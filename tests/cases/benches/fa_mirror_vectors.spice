* fa_mirror_vectors.spice   vusa_fa_mirror_1 schematic, eight vectors at the slow corner

* Run from a folder that holds the kit's .spiceinit, with PDK_ROOT and PDK
* set, on the schematic written to build/spice/vusa_fa_mirror_1.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include ../../../build/spice/vusa_fa_mirror_1.spice
.temp 125

* Supply and inputs: vector k (A B CI = k in binary) from k ns, 50 ps edges
VDD vdd 0 1.08
VSS vss 0 0
VA  a   0 pwl(0 0 3.975n 0 4.025n 1.08)
VB  b   0 pwl(0 0 1.975n 0 2.025n 1.08 3.975n 1.08 4.025n 0 5.975n 0 6.025n 1.08)
VCI ci  0 pwl(0 0 0.975n 0 1.025n 1.08 1.975n 1.08 2.025n 0 2.975n 0 3.025n 1.08
+             3.975n 1.08 4.025n 0 4.975n 0 5.025n 1.08 5.975n 1.08 6.025n 0
+             6.975n 0 7.025n 1.08)

* Adder with 5 fF on each output
X1 a b ci s co vdd vss vusa_fa_mirror_1
CS s  0 5f
CC co 0 5f

.control
set num_threads=1
tran 2p 8n
let k = 0
let fail = 0
while k < 8
  let at = k * 1n + 0.9n
  meas tran vs  find v(s)  at=$&at
  meas tran vco find v(co) at=$&at
  let bit_a  = floor(k / 4)
  let bit_b  = floor(k / 2) - 2 * floor(k / 4)
  let bit_ci = k - 2 * floor(k / 2)
  let sum = bit_a + bit_b + bit_ci
  let s_want  = sum - 2 * floor(sum / 2)
  let co_want = floor(sum / 2)
  let wrong = abs((vs gt 0.54) - s_want) + abs((vco gt 0.54) - co_want)
  if wrong gt 0
    let fail = fail + 1
    echo "vector $&k: S $&vs CO $&vco WRONG"
  else
    echo "vector $&k: S $&vs CO $&vco ok"
  end
  let k = k + 1
end
echo "vectors failed: $&fail"

* Delays from the input edges at 3, 4 and 7 ns, 50 % to 50 %
meas tran ci_co_rise trig at=3n targ v(co) val=0.54 td=3n rise=1
meas tran ci_s_fall  trig at=3n targ v(s)  val=0.54 td=3n fall=1
meas tran in_co_fall trig at=4n targ v(co) val=0.54 td=4n fall=1
meas tran in_s_rise  trig at=4n targ v(s)  val=0.54 td=4n rise=1
meas tran ci_s_rise  trig at=7n targ v(s)  val=0.54 td=7n rise=1
quit
.endc
.end
