ramp generator settling at the slope boundaries
* ============================================================================
* ramp_settle.sp  ramp line error 25 ns after a code step
* ============================================================================
.include ../spice/ramp_gen.spice
.include column_load.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd   vdda 0 {vdd}
Vss   vssa 0 0
Vhi   hi   0 0.65
Rhi   hi   refhi 2
Chi   refhi 0 10n
Vlo   lo   0 0.15
Rlo   lo   reflo 2
Clo   reflo 0 10n

* ----------------------------------------------------------------------------
* Clock and code
* ----------------------------------------------------------------------------
* The code steps on every rising edge, 62 to 65, 126 to 129, 190 to 193 and
* 215 to 218, with eight clocks after each jump between groups. Each Gray
* bit reaches the DAC through a kit inverter, and a series source Vo lets
* the operating points below set any other code.
Vclk  clks 0 PULSE(0 {vdd} 5n 1n 1n 24n 50n)
Rclk  clks clk 50

Vb7 b7 0 PWL(0n {vdd} 805n {vdd} 806n 0)
Vb6 b6 0 PWL(0n {vdd} 255n {vdd} 256n 0 1355n 0 1356n {vdd})
Vb5 b5 0 PWL(0n 0 355n 0 356n {vdd} 905n {vdd} 906n 0)
Vb4 b4 0 PWL(0n {vdd} 1455n {vdd} 1456n 0)
Vb3 b3 0 PWL(0n {vdd} 1455n {vdd} 1456n 0 1855n 0 1856n {vdd})
Vb2 b2 0 PWL(0n {vdd} 1455n {vdd} 1456n 0)
Vb1 b1 0 PWL(0n {vdd} 1955n {vdd} 1956n 0)
Vb0 b0 0 PWL(0n 0 205n 0 206n {vdd} 305n {vdd} 306n 0 755n 0 756n {vdd} 855n {vdd} 856n 0 1305n 0 1306n {vdd} 1405n {vdd} 1406n 0 1455n 0 1456n {vdd} 1905n {vdd} 1906n 0)

Vo7 b7a b7 dc 0
Xi7 b7a vssa vssa vdda vdda g7 sky130_fd_sc_hd__inv_2
Vo6 b6a b6 dc 0
Xi6 b6a vssa vssa vdda vdda g6 sky130_fd_sc_hd__inv_2
Vo5 b5a b5 dc 0
Xi5 b5a vssa vssa vdda vdda g5 sky130_fd_sc_hd__inv_2
Vo4 b4a b4 dc 0
Xi4 b4a vssa vssa vdda vdda g4 sky130_fd_sc_hd__inv_2
Vo3 b3a b3 dc 0
Xi3 b3a vssa vssa vdda vdda g3 sky130_fd_sc_hd__inv_2
Vo2 b2a b2 dc 0
Xi2 b2a vssa vssa vdda vdda g2 sky130_fd_sc_hd__inv_2
Vo1 b1a b1 dc 0
Xi1 b1a vssa vssa vdda vdda g1 sky130_fd_sc_hd__inv_2
Vo0 b0a b0 dc 0
Xi0 b0a vssa vssa vdda vdda g0 sky130_fd_sc_hd__inv_2

* trim code 32
Rt5 vdda t5 1k
Rt4 t4 vssa 1k
Rt3 t3 vssa 1k
Rt2 t2 vssa 1k
Rt1 t1 vssa 1k
Rt0 t0 vssa 1k

* ----------------------------------------------------------------------------
* Ramp generator and the columns in their ramp state
* ----------------------------------------------------------------------------
Xramp vdda vssa refhi reflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ ramp lclk vbp vbn vcmi vcml ramp_gen

Vazi  azi  0 0
Xload ramp lclk azi vcmi vdda vssa column_load

.option num_threads=1
.save v(ramp) v(vdda)

.control
* settled levels
* each op opens a new plot, so levels are kept as shell variables
op
let level = v(vdda)
set vd = "$&level"
alter vo7 dc=0
alter vo6 dc=0
alter vo5 dc=0
alter vo4 dc=0
alter vo3 dc=0
alter vo2 dc=0
alter vo1 dc=0
alter vo0 dc=$vd
op
let level = v(ramp)
set v63 = "$&level"

alter vo7 dc=0
alter vo6 dc=-$vd
alter vo5 dc=0
alter vo4 dc=0
alter vo3 dc=0
alter vo2 dc=0
alter vo1 dc=0
alter vo0 dc=$vd
op
let level = v(ramp)
set v64 = "$&level"

alter vo7 dc=0
alter vo6 dc=-$vd
alter vo5 dc=$vd
alter vo4 dc=0
alter vo3 dc=0
alter vo2 dc=0
alter vo1 dc=0
alter vo0 dc=$vd
op
let level = v(ramp)
set v127 = "$&level"

alter vo7 dc=-$vd
alter vo6 dc=-$vd
alter vo5 dc=$vd
alter vo4 dc=0
alter vo3 dc=0
alter vo2 dc=0
alter vo1 dc=0
alter vo0 dc=$vd
op
let level = v(ramp)
set v128 = "$&level"

alter vo7 dc=-$vd
alter vo6 dc=-$vd
alter vo5 dc=0
alter vo4 dc=0
alter vo3 dc=0
alter vo2 dc=0
alter vo1 dc=0
alter vo0 dc=$vd
op
let level = v(ramp)
set v191 = "$&level"

alter vo7 dc=-$vd
alter vo6 dc=0
alter vo5 dc=0
alter vo4 dc=0
alter vo3 dc=0
alter vo2 dc=0
alter vo1 dc=0
alter vo0 dc=$vd
op
let level = v(ramp)
set v192 = "$&level"

alter vo7 dc=-$vd
alter vo6 dc=0
alter vo5 dc=0
alter vo4 dc=-$vd
alter vo3 dc=0
alter vo2 dc=-$vd
alter vo1 dc=0
alter vo0 dc=$vd
op
let level = v(ramp)
set v216 = "$&level"

alter vo7 dc=-$vd
alter vo6 dc=0
alter vo5 dc=0
alter vo4 dc=-$vd
alter vo3 dc=0
alter vo2 dc=-$vd
alter vo1 dc=0
alter vo0 dc=0
op
let level = v(ramp)
set v217 = "$&level"

alter vo7 dc=0
alter vo6 dc=0
alter vo5 dc=0
alter vo4 dc=0
alter vo3 dc=0
alter vo2 dc=0
alter vo1 dc=0
alter vo0 dc=0

* steps into codes 64, 128, 192 and 217, read at the falling clock edge
tran 0.2n 2.05u
meas tran r64  find v(ramp) at=280.5n
meas tran r128 find v(ramp) at=830.5n
meas tran r192 find v(ramp) at=1380.5n
meas tran r217 find v(ramp) at=1930.5n
let s64 = (r64 - $v64) / ($v63 - $v64)
let s128 = (r128 - $v128) / ($v127 - $v128)
let s192 = (r192 - $v192) / ($v191 - $v192)
let s217 = (r217 - $v217) / ($v216 - $v217)
echo "settle_64 = $&s64"
echo "settle_128 = $&s128"
echo "settle_192 = $&s192"
echo "settle_217 = $&s217"
.endc
.end
