* wakeup: PD release to the first valid code, whole macro on transistors
* PD is high from the start (the operating point is the powered-down state)
* and falls at 2.2 T; two temperature conversions follow. The deck writes
* wakeup.txt; benches/wakeup.py runs it beside the powered-up macro's own
* operating point, which gives the settled code, and prints wake_us
* (melsense.wakeup).
*
* Timing: CLK period T = 833.33 ns, rising edges at (k + 0.5) T; conversion n
* samples in [(3.5 + 12n) T, (4.5 + 12n) T] and shows its code in
* [(14.5 + 12n) T, (15.5 + 12n) T]; the second ends at 27.5 T = 22.9 us.

.include ../spice/melsense.spice
.param tclk = {1/1.2e6}

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* bias: 10 uA into IBIAS from the bench's own source (100 MOhm output resistance)
VBS vbsup 0 {vdd}
IB vbsup ibias 10u
RIB vbsup ibias 100meg

VCK ck0 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk - 1n} {tclk})
RCK ck0 clk 200
VPD pd0 0 pwl(0 {vdd} {2.2*tclk} {vdd} {2.2*tclk + 5n} 0)
RPD pd0 pd 1k
VMO mo0 0 0
RMO mo0 mode 1k
* FINE low: plain words (unit 0 on E_L)
VFI fi0 0 0
RFI fi0 fine 1k

Xdut vdda vddd 0 ibias clk pd mode fine d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid dmode s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 dsvalid melsense

XL0 d0 0 0 vddd vddd r0 sky130_fd_sc_hd__inv_1
XL1 d1 0 0 vddd vddd r1 sky130_fd_sc_hd__inv_1
XL2 d2 0 0 vddd vddd r2 sky130_fd_sc_hd__inv_1
XL3 d3 0 0 vddd vddd r3 sky130_fd_sc_hd__inv_1
XL4 d4 0 0 vddd vddd r4 sky130_fd_sc_hd__inv_1
XL5 d5 0 0 vddd vddd r5 sky130_fd_sc_hd__inv_1
XL6 d6 0 0 vddd vddd r6 sky130_fd_sc_hd__inv_1
XL7 d7 0 0 vddd vddd r7 sky130_fd_sc_hd__inv_1
XL8 d8 0 0 vddd vddd r8 sky130_fd_sc_hd__inv_1
XL9 d9 0 0 vddd vddd r9 sky130_fd_sc_hd__inv_1
XLV dvalid 0 0 vddd vddd rv sky130_fd_sc_hd__inv_1
XLM dmode 0 0 vddd vddd rm sky130_fd_sc_hd__inv_1
XLS0 s0 0 0 vddd vddd rs0 sky130_fd_sc_hd__inv_1
XLS1 s1 0 0 vddd vddd rs1 sky130_fd_sc_hd__inv_1
XLS2 s2 0 0 vddd vddd rs2 sky130_fd_sc_hd__inv_1
XLS3 s3 0 0 vddd vddd rs3 sky130_fd_sc_hd__inv_1
XLS4 s4 0 0 vddd vddd rs4 sky130_fd_sc_hd__inv_1
XLS5 s5 0 0 vddd vddd rs5 sky130_fd_sc_hd__inv_1
XLS6 s6 0 0 vddd vddd rs6 sky130_fd_sc_hd__inv_1
XLS7 s7 0 0 vddd vddd rs7 sky130_fd_sc_hd__inv_1
XLS8 s8 0 0 vddd vddd rs8 sky130_fd_sc_hd__inv_1
XLS9 s9 0 0 vddd vddd rs9 sky130_fd_sc_hd__inv_1
XLS10 s10 0 0 vddd vddd rs10 sky130_fd_sc_hd__inv_1
XLS11 s11 0 0 vddd vddd rs11 sky130_fd_sc_hd__inv_1
XLS12 s12 0 0 vddd vddd rs12 sky130_fd_sc_hd__inv_1
XLS13 s13 0 0 vddd vddd rs13 sky130_fd_sc_hd__inv_1
XLS14 s14 0 0 vddd vddd rs14 sky130_fd_sc_hd__inv_1
XLSV dsvalid 0 0 vddd vddd rsv sky130_fd_sc_hd__inv_1

.save v(clk) v(pd) v(dvalid) v(dmode) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
.save v(xdut.xcore.samp) v(xdut.xcore.e_l) v(xdut.xcore.e_h) v(xdut.xcore.vproc)

* KLU, the sparse solver: the whole macro's operating point then converges by
* Newton steps (the default solver fell back to gmin stepping, ~1700 iterations).
.options klu

* Print step 20 ns, which is also the largest time step; the clock edges'
* breakpoints and the truncation-error control set the steps near edges (as in
* the conversion bench, where it matched a 5 ns step at tt).
.control
set wr_singlescale
set wr_vecnames
tran 20n 23.0u
let dout0 = v(d0)
let dout1 = v(d1)
let dout2 = v(d2)
let dout3 = v(d3)
let dout4 = v(d4)
let dout5 = v(d5)
let dout6 = v(d6)
let dout7 = v(d7)
let dout8 = v(d8)
let dout9 = v(d9)
let samp = v(xdut.xcore.samp)
let e_l = v(xdut.xcore.e_l)
let e_h = v(xdut.xcore.e_h)
let vproc = v(xdut.xcore.vproc)
wrdata wakeup.txt v(clk) v(pd) v(dvalid) v(dmode) dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 samp e_l e_h vproc
.endc
.end
