ramp generator bow against the end-point line
* ============================================================================
* ramp_bow.sp  static ramp bow at trim code 32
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
Vlo   lo   0 0.15
Rlo   lo   reflo 2
Vclk  clks 0 0
Rclk  clks clk 50

* ----------------------------------------------------------------------------
* Static code and trim, each bit behind 1 kohm
* ----------------------------------------------------------------------------
Vb7 b7 0 0
Rb7 b7 g7 1k
Vb6 b6 0 0
Rb6 b6 g6 1k
Vb5 b5 0 0
Rb5 b5 g5 1k
Vb4 b4 0 0
Rb4 b4 g4 1k
Vb3 b3 0 0
Rb3 b3 g3 1k
Vb2 b2 0 0
Rb2 b2 g2 1k
Vb1 b1 0 0
Rb1 b1 g1 1k
Vb0 b0 0 0
Rb0 b0 g0 1k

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
Ctest ramp vssa 30p

.option num_threads=1

.control
set num_threads=1
setplot new
set results = $curplot
let supply = @vdd[dc]
set vd = "$&supply"
set failed = 0

* ----------------------------------------------------------------------------
* One operating point a code
* ----------------------------------------------------------------------------
* The end points come first, so each inner code is judged as it is read.
* Levels stay as vectors in their own plot, because a level passed through
* a shell variable keeps only six digits. A failed op leaves an empty plot,
* so each level is preset to -1000 and an op that did not run reads as such.
foreach code 0 255 32 64 96 128 160 192 224
  * reflected Gray code on G[7:0]
  let c  = $code
  let b0 = floor(c/1)   - 2*floor(c/2)
  let b1 = floor(c/2)   - 2*floor(c/4)
  let b2 = floor(c/4)   - 2*floor(c/8)
  let b3 = floor(c/8)   - 2*floor(c/16)
  let b4 = floor(c/16)  - 2*floor(c/32)
  let b5 = floor(c/32)  - 2*floor(c/64)
  let b6 = floor(c/64)  - 2*floor(c/128)
  let b7 = floor(c/128) - 2*floor(c/256)
  let u7 = $vd*b7
  let u6 = $vd*abs(b6 - b7)
  let u5 = $vd*abs(b5 - b6)
  let u4 = $vd*abs(b4 - b5)
  let u3 = $vd*abs(b3 - b4)
  let u2 = $vd*abs(b2 - b3)
  let u1 = $vd*abs(b1 - b2)
  let u0 = $vd*abs(b0 - b1)
  alter vb7 dc = $&u7
  alter vb6 dc = $&u6
  alter vb5 dc = $&u5
  alter vb4 dc = $&u4
  alter vb3 dc = $&u3
  alter vb2 dc = $&u2
  alter vb1 dc = $&u1
  alter vb0 dc = $&u0

  let level = -1000
  let tap = -1000
  op
  set point = $curplot
  setplot $results
  strcmp same "$point" "$results"
  if $same ne 0
    let level = {$point}.v(rampc)
    let tap = {$point}.v(xramp.vdac)
    destroy $point
  end
  if level < -100 | tap < -100
    echo "ramp_bow: no operating point at code $code"
    set failed = 1
  else
    echo "ramp{$code}_v = $&level"
  end
  if $code = 0
    let start = level
    let tap_start = tap
  end
  if $code = 255
    let end = level
    let tap_end = tap
  end

  * ideal level in LSB, bow against the end points and the share of the DAC
  if $code > 0
    if $code < 255
      if $failed = 0
        if $code <= 128
          let ideal = $code
        else
          if $code <= 192
            let ideal = 128 + 2*($code - 128)
          else
            let ideal = 256 + 4*($code - 192)
          end
        end
        let bow = (level - start)/((end - start)/508) - ideal
        let dac_bow = (tap - tap_start)/((tap_end - tap_start)/508) - ideal
        echo "bow{$code}_lsb = $&bow"
        echo "dac_bow{$code}_lsb = $&dac_bow"
        if $code = 64
          let bow64 = bow
        end
        if $code = 128
          let bow128 = bow
        end
        if $code = 192
          let bow192 = bow
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Largest bow of codes 64, 128 and 192
* ----------------------------------------------------------------------------
if $failed = 0
  let largest = abs(bow64)
  if abs(bow128) > largest
    let largest = abs(bow128)
  end
  if abs(bow192) > largest
    let largest = abs(bow192)
  end
  echo "bow_lsb = $&largest"
else
  echo "ramp_bow: an operating point failed, so no bow is printed"
end
.endc
.end
