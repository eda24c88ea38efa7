* ============================================================================
* frame_drive.spice  supplies, references and pins of a whole-circuit frame
* ============================================================================
* Element lines for the whole-circuit benches, which set tclk. The logic
* takes its own supply (vddl) so that its drivers stay out of the power.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdda  vdda  0 {vdd}
Vddl  vddl  0 {vdd}
Vrefh refh  0 0.65
Vrefl refl  0 0.15
Rrefh refh  vrefhi 10
Rrefl refl  vreflo 10

* ----------------------------------------------------------------------------
* Clock, reset, test pins and trim code 32
* ----------------------------------------------------------------------------
Vclk  clks 0 pulse(0 {vdd} 10n 1n 1n 24n {tclk})
Rclk  clks clk 50
Vrst  rsts 0 pwl(0 0 100n 0 101n {vdd})
Rrst  rsts rst_n 1k
Rhold hold 0 1k
Rfull full 0 1k
Rt5   vdda t5 1k
Rt4   t4 0 1k
Rt3   t3 0 1k
Rt2   t2 0 1k
Rt1   t1 0 1k
Rt0   t0 0 1k
