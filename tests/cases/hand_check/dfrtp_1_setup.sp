* dfrtp_1 setup of D rising to CLK rising, second deck against the engine
* RESET_B is low at time zero with CLK high and D low, so both latches are
* reset. RESET_B rises at 0.1 ns and CLK falls at 0.5 ns, each over 20 ps.
* CLK rises with its half-swing point at 4 ns and D rises with its half-swing
* point tsu earlier, both over straight 0.8333333 ns ramps (0.5 ns from 20%
* to 80%). Q carries 0.5 fF. The control block runs D far ahead for the
* reference CLK to Q delay, then both ends of the -0.5 ns to 1.5 ns window,
* then 14 bisection steps. A setup passes when Q is past half swing at
* 1.1 times the reference delay after the clock and within 1% of the high
* rail at 5.99 ns. The step cap is 0.49999 ps rather than 0.5 ps, because
* ngspice can stop with a timestep too small at a corner lying a whole
* number of half steps after the one before. The test fills in the model
* and netlist paths and reads the lines beginning with @.

.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.option method=gear reltol=1e-4

* supplies
Vvpwr     vpwr     0  1.8
Vvgnd     vgnd     0  0

* inputs
.param tsu=1.8333333n ramp=0.8333333n tclk=4n
Vclk      clk      0  PWL(0 1.8  0.5n 1.8  0.52n 0  {tclk-ramp/2} 0  {tclk+ramp/2} 1.8)
Vd        d        0  PWL(0 0  {tclk-tsu-ramp/2} 0  {tclk-tsu+ramp/2} 1.8)
Vreset_b  reset_b  0  PWL(0 0  0.1n 0  0.12n 1.8)

* load and cell
Cload     q        0  0.5f
Xcell     clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.control
* vectors made before the first run live in the constant plot, which every
* later run can read
let reference = 0
let deadline = 0
let passed = 0
let low = -0.5e-9
let high = 1.5e-9
let middle = 0
let count = 0
let width = 0

* reference: D settles 1 ns before CLK starts to rise
tran 0.49999p 6n
meas tran tq when v(q)=0.9 rise=1
let reference = tq - 4e-9
let deadline = 4e-9 + 1.1 * reference
echo @reference $&reference

* window ends
alterparam tsu = $&low
reset
tran 0.49999p 6n
meas tran late find v(q) at=$&deadline
meas tran final find v(q) at=5.99e-9
let passed = (late ge 0.9) and (final ge 1.782)
echo @low $&passed
alterparam tsu = $&high
reset
tran 0.49999p 6n
meas tran late find v(q) at=$&deadline
meas tran final find v(q) at=5.99e-9
let passed = (late ge 0.9) and (final ge 1.782)
echo @high $&passed

* bisection
while count < 14
  let middle = (low + high) / 2
  alterparam tsu = $&middle
  reset
  tran 0.49999p 6n
  meas tran late find v(q) at=$&deadline
  meas tran final find v(q) at=5.99e-9
  if (late ge 0.9) and (final ge 1.782)
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let width = high - low
echo @setup $&high
echo @width $&width
.endc
.end
