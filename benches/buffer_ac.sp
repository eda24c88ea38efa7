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

* VCMI of bias_gen at tt; the clamps conduct least at ss_cold
Vcmi  vcmi 0 0.77
Vpix  pixl 0 1.3

* ----------------------------------------------------------------------------
* DAC output, set by alter to the taps of codes 0, 128 and 255
* ----------------------------------------------------------------------------
* 10 kohm stands for the string and tree impedance.
Vtap  tap  0 0.15
Rtap  tap  vin 10k

* trim bits and the column clamps, set by alter
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vazi azi 0 0

* ----------------------------------------------------------------------------
* Opened loop
* ----------------------------------------------------------------------------
Xamp vdda vssa ibias vin inn ramp ramp_amp
Xfb  vdda vssa ramp fb t5 t4 t3 t2 t1 t0 ramp_feedback
Lbrk fb  inn 1e6
Cbrk inn inj 1
Vinj inj 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------
* 124 columns lumped and the IP's four at the far end of the line, behind
* the buffer's output resistor. A column shows C = 200 fF while AZI clamps
* its gate and C in series with C + Cgate (105.9 fF) during the ramp; alter
* sets the four.
Xout  ramp rampo ramp_output
Xload rampo rampc lclk lclkc azi pixl vcmi vdda vssa column_load
Cfour four vssa 0.424p

* RAMP, met3 2.0 um, 20 um a column: 0.47 ohm (kit's res_generic_m3) and
* 2.13 fF a column; the four columns' 80 um as one section with its loads
* at the middle
Rfour  rampc four sky130_fd_pr__res_generic_m3 w=2.0 l=40
Ctrack four  vssa 8.5f

* The summing gates float during the ramp and the operating point fails
* without a DC path, and the transient fallback leaves the choke unsettled.
* rshunt gives every node 1 Tohm to ground.
.option num_threads=1 rshunt=1e12

.control
set num_threads=1
op
let vd = v(vdda)
set vdd_value = "$&vd"
set pm_worst = 1000
set fc_worst = 0
set fc_ramp = 1e6
set failed = 0

foreach azload 0 1
  if $azload = 1
    alter cfour 0.8p
    alter vazi dc = $vdd_value
    set state = az
  else
    alter cfour 0.424p
    alter vazi dc = 0
    set state = ramp
  end
  foreach code 0 128 255
    if $code eq 0
      alter vtap dc = 0.15
    end
    if $code eq 128
      alter vtap dc = 0.275
    end
    if $code eq 255
      alter vtap dc = 0.6460938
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

      * a failed meas keeps its old value, so both are cleared first
      let fc = -1
      let phc = -1000
      meas ac fc when mag=0 fall=1
      meas ac phc find ph at=fc
      if fc < 0
        echo "buffer_ac: no crossover at code $code, trim $trim, $state load"
        set failed = 1
      else
        let pm = 180 + phc
        let fcm = fc/1e6
        echo "pm_c{$code}_t{$trim}_{$state} = $&pm"
        echo "crossover_c{$code}_t{$trim}_{$state}_mhz = $&fcm"
        if pm < $pm_worst
          set pm_worst = "$&pm"
          set fc_worst = "$&fcm"
        end
        if $azload = 0
          if fcm < $fc_ramp
            set fc_ramp = "$&fcm"
          end
        end
      end
    end
  end
end

if $failed = 0
  echo "pm_deg = $pm_worst"
  echo "crossover_mhz = $fc_ramp"
  echo "crossover_at_worst_pm_mhz = $fc_worst"
else
  echo "buffer_ac: a case had no crossover, so no worst margin is printed"
end
.endc
.end
