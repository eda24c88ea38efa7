ramp generator settling through a whole ramp
* ============================================================================
* ramp_settle.sp  ramp line error at every falling edge of a ramp
* ============================================================================
.include ../spice/ramp_gen.spice
.include column_load.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Code c is set at the rising edge tstart + c tclk and read at the falling
* edge half a clock later.
.param tclk   = 50n
.param tstart = 300n
.param tedge  = 1n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The model bench replaces the vrefhi line with the corner's VREFHI, so
* the deck must set it on exactly one line.
.param vrefhi = 0.65
Vdd   vdda 0 {vdd}
Vss   vssa 0 0
Vhi   hi   0 {vrefhi}
Rhi   hi   refhi 2
Chi   refhi 0 10n
Vlo   lo   0 0.15
Rlo   lo   reflo 2
Clo   reflo 0 10n

* ----------------------------------------------------------------------------
* Clock and code
* ----------------------------------------------------------------------------
Vclk  clks 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk  clks clk 50

* Gray bit k is high for codes 2^k to 3 2^k - 1 of every 2^(k+2). Each
* source drives the complement into a kit inverter, so that G[7:0] has real
* edges. The series sources Vo set any static code for the operating points.
Vb7 b7 0 pulse({vdd} 0 {tstart+128*tclk} {tedge} {tedge} {256*tclk-tedge} {512*tclk})
Vb6 b6 0 pulse({vdd} 0 {tstart+64*tclk}  {tedge} {tedge} {128*tclk-tedge} {256*tclk})
Vb5 b5 0 pulse({vdd} 0 {tstart+32*tclk}  {tedge} {tedge} {64*tclk-tedge}  {128*tclk})
Vb4 b4 0 pulse({vdd} 0 {tstart+16*tclk}  {tedge} {tedge} {32*tclk-tedge}  {64*tclk})
Vb3 b3 0 pulse({vdd} 0 {tstart+8*tclk}   {tedge} {tedge} {16*tclk-tedge}  {32*tclk})
Vb2 b2 0 pulse({vdd} 0 {tstart+4*tclk}   {tedge} {tedge} {8*tclk-tedge}   {16*tclk})
Vb1 b1 0 pulse({vdd} 0 {tstart+2*tclk}   {tedge} {tedge} {4*tclk-tedge}   {8*tclk})
Vb0 b0 0 pulse({vdd} 0 {tstart+tclk}     {tedge} {tedge} {2*tclk-tedge}   {4*tclk})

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

* static trim code, each bit behind 1 kohm
.param trim_code = 32
.param trim5 = {floor(trim_code/32)}
.param trim4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim3 = {floor(trim_code/8)  - 2*floor(trim_code/16)}
.param trim2 = {floor(trim_code/4)  - 2*floor(trim_code/8)}
.param trim1 = {floor(trim_code/2)  - 2*floor(trim_code/4)}
.param trim0 = {trim_code           - 2*floor(trim_code/2)}
Vt5 ts5 0 {vdd*trim5}
Rt5 ts5 t5 1k
Vt4 ts4 0 {vdd*trim4}
Rt4 ts4 t4 1k
Vt3 ts3 0 {vdd*trim3}
Rt3 ts3 t3 1k
Vt2 ts2 0 {vdd*trim2}
Rt2 ts2 t2 1k
Vt1 ts1 0 {vdd*trim1}
Rt1 ts1 t1 1k
Vt0 ts0 0 {vdd*trim0}
Rt0 ts0 t0 1k

* ----------------------------------------------------------------------------
* Ramp generator and the columns in their ramp state
* ----------------------------------------------------------------------------
Vazi  azi  0 0
Vpix  pixl 0 1.3
Xramp vdda vssa refhi reflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ ramp lclk vbp vbn vcmi vcml ramp_gen
Xload ramp rampc lclk lclkc azi pixl vcmi vdda vssa column_load

.option num_threads=1
.save v(rampc) v(vdda)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Staircase through codes 0 to 255
* ----------------------------------------------------------------------------
* The ramp is read at RAMPC, the far end of the row's line, where the real
* columns of a frame sit.
tran 1n 13.08u
set ramp_plot = $curplot
let level = v(vdda)[0]
set vd = "$&level"

* ----------------------------------------------------------------------------
* Settled level of each code, then the sample at its falling edge
* ----------------------------------------------------------------------------
* Each op opens a new plot, so levels and results are kept as shell
* variables and every meas runs on the transient's plot.
set worst1 = 0
set worst2 = 0
set worst4 = 0
set code1 = -1
set code2 = -1
set code4 = -1
set failed = 0
set previous = 0
set code = 0
while $code < 256
  let c  = $code
  let b0 = floor(c/1)   - 2*floor(c/2)
  let b1 = floor(c/2)   - 2*floor(c/4)
  let b2 = floor(c/4)   - 2*floor(c/8)
  let b3 = floor(c/8)   - 2*floor(c/16)
  let b4 = floor(c/16)  - 2*floor(c/32)
  let b5 = floor(c/32)  - 2*floor(c/64)
  let b6 = floor(c/64)  - 2*floor(c/128)
  let b7 = floor(c/128) - 2*floor(c/256)
  let u7 = -$vd*b7
  let u6 = -$vd*abs(b6 - b7)
  let u5 = -$vd*abs(b5 - b6)
  let u4 = -$vd*abs(b4 - b5)
  let u3 = -$vd*abs(b3 - b4)
  let u2 = -$vd*abs(b2 - b3)
  let u1 = -$vd*abs(b1 - b2)
  let u0 = -$vd*abs(b0 - b1)
  alter vo7 dc = $&u7
  alter vo6 dc = $&u6
  alter vo5 dc = $&u5
  alter vo4 dc = $&u4
  alter vo3 dc = $&u3
  alter vo2 dc = $&u2
  alter vo1 dc = $&u1
  alter vo0 dc = $&u0
  op
  let level = v(rampc)
  set settled = "$&level"
  setplot $ramp_plot

  if $code > 0
    let at_edge = 300n + $code*50n + 25.5n
    let sample = -1000
    meas tran sample find v(rampc) at=$&at_edge
    if sample < -100
      echo "ramp_settle: no sample at code $code"
      set failed = 1
    else
      let error = (sample - $settled)/($settled - $previous)
      if $code <= 128
        if abs(error) > abs($worst1)
          set worst1 = "$&error"
          set code1 = $code
        end
      else
        if $code <= 192
          if abs(error) > abs($worst2)
            set worst2 = "$&error"
            set code2 = $code
          end
        else
          if abs(error) > abs($worst4)
            set worst4 = "$&error"
            set code4 = $code
          end
        end
      end
    end
  end

  set previous = $settled
  let next = $code + 1
  set code = "$&next"
end

if $code4 < 0
  set failed = 1
  echo "ramp_settle: the staircase did not reach the 4 LSB region"
end
if $failed = 0
  echo "ramp_settle: RAMPC, the far end of the line, sampled at every falling edge"
  echo "rampc_settle_1lsb = $worst1"
  echo "rampc_settle_1lsb_code = $code1"
  echo "rampc_settle_2lsb = $worst2"
  echo "rampc_settle_2lsb_code = $code2"
  echo "rampc_settle_4lsb = $worst4"
  echo "rampc_settle_4lsb_code = $code4"
else
  echo "ramp_settle: a falling edge was not sampled, so no worst error is printed"
end
.endc
.end
