* ============================================================================
* frame_drive.spice  supplies, references and pins of a whole-circuit frame
* ============================================================================
* Element lines for the whole-circuit frame, whose deck sets tclk and
* lumped. The logic takes its own supply (vddl) so that its drivers stay out
* of the power.
* benches/frame.py sets vrefhi, 0.65 V unless the corner moves it.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdda  vdda  0 {vdd}
Vddl  vddl  0 {vdd}
Vrefh refh  0 {vrefhi}
Vrefl refl  0 0.15
Rrefh refh  vrefhi 10
Rrefl refl  vreflo 10

* ----------------------------------------------------------------------------
* Clock, reset and test pins
* ----------------------------------------------------------------------------
Vclk  clks 0 pulse(0 {vdd} 10n 1n 1n 24n {tclk})
Rclk  clks clk 50
Vrst  rsts 0 pwl(0 0 100n 0 101n {vdd})
Rrst  rsts rst_n 1k
Rhold hold 0 1k
Rfull full 0 1k

* ----------------------------------------------------------------------------
* Static trim code
* ----------------------------------------------------------------------------
* benches/frame.py replaces trim_code with the code that the production trim
* chooses for the corner's process.
.param trim_code = 32
.param trim5 = {floor(trim_code/32)}
.param trim4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim3 = {floor(trim_code/8)  - 2*floor(trim_code/16)}
.param trim2 = {floor(trim_code/4)  - 2*floor(trim_code/8)}
.param trim1 = {floor(trim_code/2)  - 2*floor(trim_code/4)}
.param trim0 = {trim_code           - 2*floor(trim_code/2)}
Vt5   ts5 0 {vdd*trim5}
Vt4   ts4 0 {vdd*trim4}
Vt3   ts3 0 {vdd*trim3}
Vt2   ts2 0 {vdd*trim2}
Vt1   ts1 0 {vdd*trim1}
Vt0   ts0 0 {vdd*trim0}
Rt5   ts5 t5 1k
Rt4   ts4 t4 1k
Rt3   ts3 t3 1k
Rt2   ts2 t2 1k
Rt1   ts1 t1 1k
Rt0   ts0 t0 1k

* ----------------------------------------------------------------------------
* The row's other pixels, lumped
* ----------------------------------------------------------------------------
* The deck sets lumped, the row's columns that it does not carry. They step
* with the bench's pixels by the full 1.0 V, the largest charge that a row
* can pull from RAMP through the summing gates, each through 10 kohm and 1 pF
* of column line.
Vpl   psl  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-1.0})
Rpl   psl  pixl {10k/lumped}
Cpl   pixl 0 {lumped*1p}

* ----------------------------------------------------------------------------
* Bias lines of the lumped columns
* ----------------------------------------------------------------------------
Xbload vbp vbn vcmi vcml vbpfar azi azm azo vdda 0 column_bias_load columns={lumped}
