ramp buffer loop gain
* ============================================================================
* buffer_ac.sp  loop gain of ramp_buffer at three codes and trims
* ============================================================================
* ramp_buffer is built here from its own two halves, ramp_amp and
* ramp_feedback, with the loop opened between the feedback output and the
* inverting gate. A 1 MH choke closes the loop at DC, so every operating
* point is that of the closed buffer, and the test signal enters through 1 F.
.include ../spice/ramp_buffer.spice
.include column_load.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdda 0 {vdd}
Vss   vssa 0 0
Ibias vdda ibias 10u

* ----------------------------------------------------------------------------
* DAC output, set by alter to the taps of codes 0, 128 and 255
* ----------------------------------------------------------------------------
* 10 kohm stands for the string and tree impedance.
Vtap  tap  0 0.65
Rtap  tap  vin 10k

* trim bits, set by alter
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* ----------------------------------------------------------------------------
* Opened loop
* ----------------------------------------------------------------------------
Xamp vdda vssa ibias vin inn ramp ramp_amp
Xfb  vdda vssa ramp fb t5 t4 t3 t2 t1 t0 ramp_feedback
Lbrk fb  inn 1e6
Cbrk inn inj 1
Vinj inj 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Column load
* ----------------------------------------------------------------------------
* 128 columns behind 60 ohm of line. During the ramp each column shows
* 40 fF (5.12 pF). During auto-zero the gates are clamped and each column
* shows its whole 100 fF coupling capacitor (12.8 pF); alter sets it.
Rline ramp far 60
Cload far vssa 5.12p

.option num_threads=1

.control
op
let vd = v(vdda)
set vdd_value = "$&vd"
set pm_worst = 1000
set fc_worst = 0

foreach azload 0 1
  if $azload = 1
    alter cload 12.8p
    set load = az
  else
    alter cload 5.12p
    set load = ramp
  end
  foreach code 0 128 255
    if $code eq 0
      alter vtap dc = 0.65
    end
    if $code eq 128
      alter vtap dc = 0.525
    end
    if $code eq 255
      alter vtap dc = 0.1539062
    end
    foreach trim 0 32 63
      let k = $trim
      let b5 = floor(k/32)
      let b4 = floor(k/16) - 2*floor(k/32)
      let b3 = floor(k/8)  - 2*floor(k/16)
      let b2 = floor(k/4)  - 2*floor(k/8)
      let b1 = floor(k/2)  - 2*floor(k/4)
      let b0 = k           - 2*floor(k/2)
      let u5 = b5*$vdd_value
      let u4 = b4*$vdd_value
      let u3 = b3*$vdd_value
      let u2 = b2*$vdd_value
      let u1 = b1*$vdd_value
      let u0 = b0*$vdd_value
      alter vt5 dc = $&u5
      alter vt4 dc = $&u4
      alter vt3 dc = $&u3
      alter vt2 dc = $&u2
      alter vt1 dc = $&u1
      alter vt0 dc = $&u0
      ac dec 50 10k 1g
      let loop = -v(fb)/v(inn)
      let mag = db(loop)
      let ph = 180/pi*cph(loop)
      meas ac fc when mag=0
      meas ac phc find ph at=fc
      let pm = 180 + phc
      let fcm = fc/1e6
      echo "pm_c{$code}_t{$trim}_{$load} = $&pm"
      echo "crossover_c{$code}_t{$trim}_{$load}_mhz = $&fcm"
      if pm < $pm_worst
        set pm_worst = "$&pm"
        set fc_worst = "$&fcm"
      end
    end
  end
end
echo "pm_deg = $pm_worst"
echo "crossover_mhz = $fc_worst"
.endc
.end
