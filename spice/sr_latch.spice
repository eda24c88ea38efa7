* ============================================================================
* sr_latch.spice  decision hold latch with full-swing TRIP
* ============================================================================
* Sets only when QP is high and QN is low, never while the latch resets
* with both outputs high.

.subckt sr_latch VDDA VSSA QP QN SR_RST TRIP

* ----------------------------------------------------------------------------
* Set decode
* ----------------------------------------------------------------------------
* QP must read high against a high threshold and QN low against a low one.
* Both outputs dip together early in a regeneration, and the split
* thresholds keep that dip from setting TRIP.
XMa1 qph  QP  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2 qph  QP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

XMa3 qnl  QN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMa4 qnl  QN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
* Dummies give QN the high-threshold input and QP the low-threshold one as
* well, so that both latch outputs carry the same load through a
* regeneration. Unequal loads gave 11 mV of systematic latch offset.
XMx1 qpx  QN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMx2 qpx  QN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMx3 qnx  QP  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMx4 qnx  QP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

XMa5 qnh  qnl VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa6 qnh  qnl VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set = NOR(qph, qnh)
XMb1 set  qph VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2 set  qnh VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb3 nb1  qph VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb4 set  qnh nb1  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* NOR latch, q = NOR(SR_RST, qb), qb = NOR(set, q)
* ----------------------------------------------------------------------------
XMc1 q    SR_RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2 q    qb     VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3 nc1  SR_RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMc4 q    qb     nc1  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMd1 qb   set    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2 qb   q      VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3 nd1  set    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd4 qb   q      nd1  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMe1 qn2  q   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe2 qn2  q   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMf1 TRIP qn2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMf2 TRIP qn2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends sr_latch
