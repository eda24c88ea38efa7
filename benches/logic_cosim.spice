* ============================================================================
* logic_cosim.spice  slope_adc_logic in d_cosim behind kit drivers
* ============================================================================
.subckt logic_cosim VDDA VSSA CLK RST_N HOLD FULL
+ TRIP0 TRIP1 TRIP2 TRIP3 TRIP4 TRIP5 TRIP6 TRIP7 TRIP8 TRIP9 TRIP10 TRIP11
+ G7 G6 G5 G4 G3 G2 G1 G0 AZI AZM AZO SR_RST
+ D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6
+ D1_7 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 D2_7 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5
+ D3_6 D3_7 D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 D4_6 D4_7 D5_0 D5_1 D5_2 D5_3 D5_4
+ D5_5 D5_6 D5_7 D6_0 D6_1 D6_2 D6_3 D6_4 D6_5 D6_6 D6_7 D7_0 D7_1 D7_2 D7_3
+ D7_4 D7_5 D7_6 D7_7 D8_0 D8_1 D8_2 D8_3 D8_4 D8_5 D8_6 D8_7 D9_0 D9_1 D9_2
+ D9_3 D9_4 D9_5 D9_6 D9_7 D10_0 D10_1 D10_2 D10_3 D10_4 D10_5 D10_6 D10_7
+ D11_0 D11_1 D11_2 D11_3 D11_4 D11_5 D11_6 D11_7
+ vsupply=1.8

* The bridges cannot follow VDDA, so a bench must pass vsupply={vdd}.

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
* One threshold at mid-supply and no unknown band, so a slow TRIP edge
* never reaches the logic as an X.
Areceive [
+ %vd(CLK VSSA) %vd(RST_N VSSA) %vd(HOLD VSSA) %vd(FULL VSSA) %vd(TRIP0 VSSA)
+ %vd(TRIP1 VSSA) %vd(TRIP2 VSSA) %vd(TRIP3 VSSA) %vd(TRIP4 VSSA)
+ %vd(TRIP5 VSSA) %vd(TRIP6 VSSA) %vd(TRIP7 VSSA) %vd(TRIP8 VSSA)
+ %vd(TRIP9 VSSA) %vd(TRIP10 VSSA) %vd(TRIP11 VSSA)
+ ] [
+ clk_d rst_n_d hold_d full_d trip0_d trip1_d trip2_d trip3_d trip4_d trip5_d
+ trip6_d trip7_d trip8_d trip9_d trip10_d trip11_d
+ ] receiver
.model receiver adc_bridge in_low={vsupply/2} in_high={vsupply/2}
+ rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Ports follow the declaration order of logic_cosim.sv, inputs first, and
* each vector is listed MSB first.
Alogic [
+ clk_d rst_n_d hold_d full_d trip0_d trip1_d trip2_d trip3_d trip4_d trip5_d
+ trip6_d trip7_d trip8_d trip9_d trip10_d trip11_d
+ ] [
+ g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d azi_d azm_d azo_d sr_rst_d
+ d0_7_d d0_6_d d0_5_d d0_4_d d0_3_d d0_2_d d0_1_d d0_0_d d1_7_d d1_6_d
+ d1_5_d d1_4_d d1_3_d d1_2_d d1_1_d d1_0_d d2_7_d d2_6_d d2_5_d d2_4_d
+ d2_3_d d2_2_d d2_1_d d2_0_d d3_7_d d3_6_d d3_5_d d3_4_d d3_3_d d3_2_d
+ d3_1_d d3_0_d d4_7_d d4_6_d d4_5_d d4_4_d d4_3_d d4_2_d d4_1_d d4_0_d
+ d5_7_d d5_6_d d5_5_d d5_4_d d5_3_d d5_2_d d5_1_d d5_0_d d6_7_d d6_6_d
+ d6_5_d d6_4_d d6_3_d d6_2_d d6_1_d d6_0_d d7_7_d d7_6_d d7_5_d d7_4_d
+ d7_3_d d7_2_d d7_1_d d7_0_d d8_7_d d8_6_d d8_5_d d8_4_d d8_3_d d8_2_d
+ d8_1_d d8_0_d d9_7_d d9_6_d d9_5_d d9_4_d d9_3_d d9_2_d d9_1_d d9_0_d
+ d10_7_d d10_6_d d10_5_d d10_4_d d10_3_d d10_2_d d10_1_d d10_0_d d11_7_d
+ d11_6_d d11_5_d d11_4_d d11_3_d d11_2_d d11_1_d d11_0_d
+ ] logic
.model logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/slope_adc_logic.vvp"]
+ delay=10p

* ----------------------------------------------------------------------------
* Control outputs
* ----------------------------------------------------------------------------
* The bridge drives inverted levels with the edge of a flop output, so one kit
* inverter restores the polarity. A second inverter would double the BSIM4
* cost of this block and add nothing the pins can see.
Acontrol [
+ g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d azi_d azm_d azo_d sr_rst_d
+ ] [
+ %vd(g7_n VSSA) %vd(g6_n VSSA) %vd(g5_n VSSA) %vd(g4_n VSSA) %vd(g3_n VSSA)
+ %vd(g2_n VSSA) %vd(g1_n VSSA) %vd(g0_n VSSA) %vd(azi_n VSSA)
+ %vd(azm_n VSSA) %vd(azo_n VSSA) %vd(sr_rst_n VSSA)
+ ] control
.model control dac_bridge out_low={vsupply} out_high=0 out_undef={vsupply/2}
+ t_rise=200p t_fall=200p

* code pins, light loads because the DAC has its own code drivers
XG7     g7_n     VSSA VSSA VDDA VDDA G7     sky130_fd_sc_hd__inv_1
XG6     g6_n     VSSA VSSA VDDA VDDA G6     sky130_fd_sc_hd__inv_1
XG5     g5_n     VSSA VSSA VDDA VDDA G5     sky130_fd_sc_hd__inv_1
XG4     g4_n     VSSA VSSA VDDA VDDA G4     sky130_fd_sc_hd__inv_1
XG3     g3_n     VSSA VSSA VDDA VDDA G3     sky130_fd_sc_hd__inv_1
XG2     g2_n     VSSA VSSA VDDA VDDA G2     sky130_fd_sc_hd__inv_1
XG1     g1_n     VSSA VSSA VDDA VDDA G1     sky130_fd_sc_hd__inv_1
XG0     g0_n     VSSA VSSA VDDA VDDA G0     sky130_fd_sc_hd__inv_1

* phase drivers, sized for the clamp gates of 128 columns (about 0.3 pF)
XAZI    azi_n    VSSA VSSA VDDA VDDA AZI    sky130_fd_sc_hd__inv_4
XAZM    azm_n    VSSA VSSA VDDA VDDA AZM    sky130_fd_sc_hd__inv_4
XAZO    azo_n    VSSA VSSA VDDA VDDA AZO    sky130_fd_sc_hd__inv_4
XSR_RST sr_rst_n VSSA VSSA VDDA VDDA SR_RST sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* read by the benches only, so no driver cells
* One bridge a column, because a single bridge of 96 differential outputs
* makes ngspice 45 fail in realloc while reading the netlist.
Aword0 [d0_7_d d0_6_d d0_5_d d0_4_d d0_3_d d0_2_d d0_1_d d0_0_d]
+ [%vd(D0_7 VSSA) %vd(D0_6 VSSA) %vd(D0_5 VSSA) %vd(D0_4 VSSA) %vd(D0_3 VSSA) %vd(D0_2 VSSA) %vd(D0_1 VSSA) %vd(D0_0 VSSA)] word
Aword1 [d1_7_d d1_6_d d1_5_d d1_4_d d1_3_d d1_2_d d1_1_d d1_0_d]
+ [%vd(D1_7 VSSA) %vd(D1_6 VSSA) %vd(D1_5 VSSA) %vd(D1_4 VSSA) %vd(D1_3 VSSA) %vd(D1_2 VSSA) %vd(D1_1 VSSA) %vd(D1_0 VSSA)] word
Aword2 [d2_7_d d2_6_d d2_5_d d2_4_d d2_3_d d2_2_d d2_1_d d2_0_d]
+ [%vd(D2_7 VSSA) %vd(D2_6 VSSA) %vd(D2_5 VSSA) %vd(D2_4 VSSA) %vd(D2_3 VSSA) %vd(D2_2 VSSA) %vd(D2_1 VSSA) %vd(D2_0 VSSA)] word
Aword3 [d3_7_d d3_6_d d3_5_d d3_4_d d3_3_d d3_2_d d3_1_d d3_0_d]
+ [%vd(D3_7 VSSA) %vd(D3_6 VSSA) %vd(D3_5 VSSA) %vd(D3_4 VSSA) %vd(D3_3 VSSA) %vd(D3_2 VSSA) %vd(D3_1 VSSA) %vd(D3_0 VSSA)] word
Aword4 [d4_7_d d4_6_d d4_5_d d4_4_d d4_3_d d4_2_d d4_1_d d4_0_d]
+ [%vd(D4_7 VSSA) %vd(D4_6 VSSA) %vd(D4_5 VSSA) %vd(D4_4 VSSA) %vd(D4_3 VSSA) %vd(D4_2 VSSA) %vd(D4_1 VSSA) %vd(D4_0 VSSA)] word
Aword5 [d5_7_d d5_6_d d5_5_d d5_4_d d5_3_d d5_2_d d5_1_d d5_0_d]
+ [%vd(D5_7 VSSA) %vd(D5_6 VSSA) %vd(D5_5 VSSA) %vd(D5_4 VSSA) %vd(D5_3 VSSA) %vd(D5_2 VSSA) %vd(D5_1 VSSA) %vd(D5_0 VSSA)] word
Aword6 [d6_7_d d6_6_d d6_5_d d6_4_d d6_3_d d6_2_d d6_1_d d6_0_d]
+ [%vd(D6_7 VSSA) %vd(D6_6 VSSA) %vd(D6_5 VSSA) %vd(D6_4 VSSA) %vd(D6_3 VSSA) %vd(D6_2 VSSA) %vd(D6_1 VSSA) %vd(D6_0 VSSA)] word
Aword7 [d7_7_d d7_6_d d7_5_d d7_4_d d7_3_d d7_2_d d7_1_d d7_0_d]
+ [%vd(D7_7 VSSA) %vd(D7_6 VSSA) %vd(D7_5 VSSA) %vd(D7_4 VSSA) %vd(D7_3 VSSA) %vd(D7_2 VSSA) %vd(D7_1 VSSA) %vd(D7_0 VSSA)] word
Aword8 [d8_7_d d8_6_d d8_5_d d8_4_d d8_3_d d8_2_d d8_1_d d8_0_d]
+ [%vd(D8_7 VSSA) %vd(D8_6 VSSA) %vd(D8_5 VSSA) %vd(D8_4 VSSA) %vd(D8_3 VSSA) %vd(D8_2 VSSA) %vd(D8_1 VSSA) %vd(D8_0 VSSA)] word
Aword9 [d9_7_d d9_6_d d9_5_d d9_4_d d9_3_d d9_2_d d9_1_d d9_0_d]
+ [%vd(D9_7 VSSA) %vd(D9_6 VSSA) %vd(D9_5 VSSA) %vd(D9_4 VSSA) %vd(D9_3 VSSA) %vd(D9_2 VSSA) %vd(D9_1 VSSA) %vd(D9_0 VSSA)] word
Aword10 [d10_7_d d10_6_d d10_5_d d10_4_d d10_3_d d10_2_d d10_1_d d10_0_d]
+ [%vd(D10_7 VSSA) %vd(D10_6 VSSA) %vd(D10_5 VSSA) %vd(D10_4 VSSA) %vd(D10_3 VSSA) %vd(D10_2 VSSA) %vd(D10_1 VSSA) %vd(D10_0 VSSA)] word
Aword11 [d11_7_d d11_6_d d11_5_d d11_4_d d11_3_d d11_2_d d11_1_d d11_0_d]
+ [%vd(D11_7 VSSA) %vd(D11_6 VSSA) %vd(D11_5 VSSA) %vd(D11_4 VSSA) %vd(D11_3 VSSA) %vd(D11_2 VSSA) %vd(D11_1 VSSA) %vd(D11_0 VSSA)] word
.model word dac_bridge out_low=0 out_high={vsupply} out_undef={vsupply/2}
+ t_rise=200p t_fall=200p
.ends logic_cosim
