* ============================================================================
* column_load.spice  lumped load of the row's other columns
* ============================================================================
* Not a part of the IP. The benches place this between the ramp generator's
* RAMP and LCLK and the far end of the row (RAMPC, LCLKC), where their own
* columns join, so that the ramp generator sees 128 columns: 124 beside the
* IP's four by default, fewer where a bench carries more real columns.

.subckt column_load RAMP RAMPC LCLK LCLKC AZI PIXL VCMI VDDA VSSA columns=124

* ----------------------------------------------------------------------------
* Column values
* ----------------------------------------------------------------------------
* Update these with the comparator's sizes.
.param col_c     = 200f
.param col_cgate = 25f
.param col_lclk  = 4f

* ----------------------------------------------------------------------------
* Tracks
* ----------------------------------------------------------------------------
* The line is four equal sections of columns/4 columns, 20 um each. Every
* section's loads sit at its middle, with half a section of track at
* either end of the line, so that the line's delay is that of the
* distributed row. The tracks are the kit's res_generic_m3, whose sheet
* resistance is 0.046 ohm/sq at tt (parameters_res_nom.spice of the combined
* models; Magic's sky130A.tech gives 0.047), and it follows the corner and
* the temperature. Their capacitance is met3 over the substrate from
* Magic's sky130A.tech, 12.37 aF/um2 and 40.99 aF/um of edge on both long
* edges, nominal as the real columns are extracted.
.param pitch      = 20
.param share      = {columns/4}
.param ramp_w     = 2.0
.param lclk_w     = 1.0
.param ramp_track = 2.13f
.param lclk_track = 1.89f

* RAMP, met3 2.0 um, 20 um a column: 0.47 ohm, 2.13 fF
Rr0 RAMP rl1   sky130_fd_pr__res_generic_m3 w={ramp_w} l={share*pitch/2}
Rr1 rl1  rl2   sky130_fd_pr__res_generic_m3 w={ramp_w} l={share*pitch}
Rr2 rl2  rl3   sky130_fd_pr__res_generic_m3 w={ramp_w} l={share*pitch}
Rr3 rl3  rl4   sky130_fd_pr__res_generic_m3 w={ramp_w} l={share*pitch}
Rr4 rl4  RAMPC sky130_fd_pr__res_generic_m3 w={ramp_w} l={share*pitch/2}
Cr1 rl1  VSSA  {share*ramp_track}
Cr2 rl2  VSSA  {share*ramp_track}
Cr3 rl3  VSSA  {share*ramp_track}
Cr4 rl4  VSSA  {share*ramp_track}

* LCLK, met3 1.0 um, 20 um a column: 0.94 ohm, 1.89 fF
Rk0 LCLK kl1   sky130_fd_pr__res_generic_m3 w={lclk_w} l={share*pitch/2}
Rk1 kl1  kl2   sky130_fd_pr__res_generic_m3 w={lclk_w} l={share*pitch}
Rk2 kl2  kl3   sky130_fd_pr__res_generic_m3 w={lclk_w} l={share*pitch}
Rk3 kl3  kl4   sky130_fd_pr__res_generic_m3 w={lclk_w} l={share*pitch}
Rk4 kl4  LCLKC sky130_fd_pr__res_generic_m3 w={lclk_w} l={share*pitch/2}
Ck1 kl1  VSSA  {share*lclk_track}
Ck2 kl2  VSSA  {share*lclk_track}
Ck3 kl3  VSSA  {share*lclk_track}
Ck4 kl4  VSSA  {share*lclk_track}

* ----------------------------------------------------------------------------
* Summing gates, a quarter of the row at each section
* ----------------------------------------------------------------------------
* During auto-zero the clamps hold the gate node, so RAMP sees C a column
* (24.8 pF for 124). During the ramp it sees C in series with C + Cgate
* (13.1 pF for 124). The bench steps PIXL with the row's pixels at transfer.

* side of a square MIM, 2 fF/um2 at tt over the drawn side plus 0.15 um
.param side_c     = {sqrt(share*col_c/2f) - 0.15}
.param side_cgate = {sqrt(share*col_cgate/2f) - 0.15}
.param side_lclk  = {sqrt(share*col_lclk/2f) - 0.15}

XCr1 rl1  g1   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCp1 PIXL g1   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCg1 g1   VSSA sky130_fd_pr__cap_mim_m3_1 w={side_cgate} l={side_cgate}
XCr2 rl2  g2   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCp2 PIXL g2   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCg2 g2   VSSA sky130_fd_pr__cap_mim_m3_1 w={side_cgate} l={side_cgate}
XCr3 rl3  g3   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCp3 PIXL g3   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCg3 g3   VSSA sky130_fd_pr__cap_mim_m3_1 w={side_cgate} l={side_cgate}
XCr4 rl4  g4   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCp4 PIXL g4   sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCg4 g4   VSSA sky130_fd_pr__cap_mim_m3_1 w={side_cgate} l={side_cgate}

* clamps to VCMI, transmission gates because VCMI lies between 0.8 and 1.2 V
XSn1 g1   AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp1 g1   azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSn2 g2   AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp2 g2   azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSn3 g3   AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp3 g3   azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSn4 g4   AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSp4 g4   azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XIn  azib AZI  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XIp  azib AZI  VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* ----------------------------------------------------------------------------
* Latch clock pins, a quarter of the row at each section
* ----------------------------------------------------------------------------
* One column's LCLK pin is the NOR input pair of its latch, nfet 0.42/0.15
* and pfet 1.68/0.15. That is 0.32 um2 of gate, 2.6 fF at 8.3 fF/um2, and
* with the overlap of both devices about 4 fF, 0.50 pF for 124 columns.
XCk1 kl1 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_lclk} l={side_lclk}
XCk2 kl2 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_lclk} l={side_lclk}
XCk3 kl3 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_lclk} l={side_lclk}
XCk4 kl4 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_lclk} l={side_lclk}
.ends column_load

* ============================================================================
* Bias lines of the other columns
* ============================================================================
* Each column hangs its first- and second-stage tails (15 VBP units,
* pfet 2.8/2.8, about 1 pF of gate to VDDA) on VBP, its latch tail (nfet
* 5.4/2) on VBN, its reference gate and first storage on VCMI through the
* AZI and AZM clamps, and its output storage on VCML through the AZO clamps.
* The summing gate and its clamp are already in column_load. Each line runs
* columns x 20 um from the IP's columns, in four sections laid out as in
* column_load, and VBPFAR is the far end of VBP.
.subckt column_bias_load VBP VBN VCMI VCML VBPFAR AZI AZM AZO VDDA VSSA columns=124

.param pitch   = 20
.param share   = {columns/4}
.param bias_w  = 1.0
.param bias_track = 1.89f

* ----------------------------------------------------------------------------
* Tracks
* ----------------------------------------------------------------------------
* VBP, VBN, VCMI, VCML, met3 1.0 um, 20 um a column: 0.94 ohm, 1.89 fF
* (res_generic_m3 and Magic's met3 coefficients, as in column_load)
Rbp0 VBP bp1    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch/2}
Rbp1 bp1 bp2    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rbp2 bp2 bp3    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rbp3 bp3 bp4    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rbp4 bp4 VBPFAR sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch/2}
Rbn0 VBN bn1    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch/2}
Rbn1 bn1 bn2    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rbn2 bn2 bn3    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rbn3 bn3 bn4    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rcm0 VCMI cm1   sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch/2}
Rcm1 cm1 cm2    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rcm2 cm2 cm3    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rcm3 cm3 cm4    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rcl0 VCML cl1   sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch/2}
Rcl1 cl1 cl2    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rcl2 cl2 cl3    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Rcl3 cl3 cl4    sky130_fd_pr__res_generic_m3 w={bias_w} l={share*pitch}
Cbp1 bp1 VSSA {share*bias_track}
Cbp2 bp2 VSSA {share*bias_track}
Cbp3 bp3 VSSA {share*bias_track}
Cbp4 bp4 VSSA {share*bias_track}
Cbn1 bn1 VSSA {share*bias_track}
Cbn2 bn2 VSSA {share*bias_track}
Cbn3 bn3 VSSA {share*bias_track}
Cbn4 bn4 VSSA {share*bias_track}
Ccm1 cm1 VSSA {share*bias_track}
Ccm2 cm2 VSSA {share*bias_track}
Ccm3 cm3 VSSA {share*bias_track}
Ccm4 cm4 VSSA {share*bias_track}
Ccl1 cl1 VSSA {share*bias_track}
Ccl2 cl2 VSSA {share*bias_track}
Ccl3 cl3 VSSA {share*bias_track}
Ccl4 cl4 VSSA {share*bias_track}

* ----------------------------------------------------------------------------
* Tail gates as MOS capacitors, channel ends on their own supply
* ----------------------------------------------------------------------------
XTp1 VDDA bp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 m={15*share} ad=0.81 as=0.81 pd=6.18 ps=6.18
XTp2 VDDA bp2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 m={15*share} ad=0.81 as=0.81 pd=6.18 ps=6.18
XTp3 VDDA bp3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 m={15*share} ad=0.81 as=0.81 pd=6.18 ps=6.18
XTp4 VDDA bp4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 m={15*share} ad=0.81 as=0.81 pd=6.18 ps=6.18
XTn1 VSSA bn1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=2   m={share}    ad=1.57 as=1.57 pd=11.4 ps=11.4
XTn2 VSSA bn2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=2   m={share}    ad=1.57 as=1.57 pd=11.4 ps=11.4
XTn3 VSSA bn3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=2   m={share}    ad=1.57 as=1.57 pd=11.4 ps=11.4
XTn4 VSSA bn4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=2   m={share}    ad=1.57 as=1.57 pd=11.4 ps=11.4

* ----------------------------------------------------------------------------
* Auto-zero storage, a quarter of the row at each section
* ----------------------------------------------------------------------------
* The reference gate is two 200 fF units to VSSA and the pair's gate. The
* first storage is 100 fF a side with the second pair's gate behind it, the
* output storage 100 fF a side with the latch input behind it. The far
* plates sit on driven stage outputs during auto-zero, so they are taken to
* VSSA here. Each storage node is a plate of a square MIM of the section's
* total (2 fF/um2 at tt over the drawn side plus 0.15 um).
.param col_ref    = 425f
.param col_store1 = 230f
.param col_store2 = 220f
.param side_ref    = {sqrt(share*col_ref/2f) - 0.15}
.param side_store1 = {sqrt(share*col_store1/2f) - 0.15}
.param side_store2 = {sqrt(share*col_store2/2f) - 0.15}

XCr1 sr1 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_ref} l={side_ref}
XCr2 sr2 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_ref} l={side_ref}
XCr3 sr3 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_ref} l={side_ref}
XCr4 sr4 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_ref} l={side_ref}
XCf1 sf1 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store1} l={side_store1}
XCf2 sf2 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store1} l={side_store1}
XCf3 sf3 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store1} l={side_store1}
XCf4 sf4 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store1} l={side_store1}
XCo1 so1 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store2} l={side_store2}
XCo2 so2 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store2} l={side_store2}
XCo3 so3 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store2} l={side_store2}
XCo4 so4 VSSA sky130_fd_pr__cap_mim_m3_1 w={side_store2} l={side_store2}

* clamps, transmission gates as in the column: one pair a column on the
* reference gate, two pairs on each storage
XSri1 sr1 AZI  cm1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrj1 sr1 azib cm1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSri2 sr2 AZI  cm2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrj2 sr2 azib cm2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSri3 sr3 AZI  cm3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrj3 sr3 azib cm3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSri4 sr4 AZI  cm4 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrj4 sr4 azib cm4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={share}   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfi1 sf1 AZM  cm1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfj1 sf1 azmb cm1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfi2 sf2 AZM  cm2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfj2 sf2 azmb cm2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfi3 sf3 AZM  cm3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfj3 sf3 azmb cm3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfi4 sf4 AZM  cm4 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSfj4 sf4 azmb cm4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoi1 so1 AZO  cl1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoj1 so1 azob cl1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoi2 so2 AZO  cl2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoj2 so2 azob cl2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoi3 so3 AZO  cl3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoj3 so3 azob cl3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoi4 so4 AZO  cl4 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSoj4 so4 azob cl4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={2*share} ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp drivers of the section's columns
XIin azib AZI VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XIip azib AZI VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XImn azmb AZM VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XImp azmb AZM VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XIon azob AZO VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XIop azob AZO VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
.ends column_bias_load
