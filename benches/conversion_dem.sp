* conversion_dem: the whole macro on transistors with FINE = 1, at the slow,
* cold corner, where a DEM swap kicks VCP hardest (design review R19).
* FINE is high before PD falls, so the first fine word after release runs 25
* conversions and drops its first (R21): conversion 0 (dropped) and conversion
* 1 (the word's first) both sit in state 0 (SEL = 000001); at the rising edge
* that starts clock 11 of conversion 1 SEL moves to state 1 (unit 0 leaves E_L,
* unit 1 joins it; two cascode gates swap between VDDA and VCP), and
* conversion 2 samples 1.67 us later. The deck writes conversion_dem.txt;
* melsense.swap (the bench's post) prints the code of conversion 2 against its
* own sampled ratio, the sampled ratio against the settled one, and V(VCP) and
* the units' mirror VSD after the swap.
*
* Timing: CLK period T = 833.33 ns, rising edges at (k + 0.5) T. PD falls at
* 1.2 T; conversion n samples in [(2.5 + 12n) T, (3.5 + 12n) T] and shows its
* code with DVALID in [(13.5 + 12n) T, (14.5 + 12n) T]; the swap is at 25.5 T,
* the record ends at 38.6 T, after the third DVALID pulse.
.include ../spice/melsense.spice
.param tclk = {1/1.2e6}

* supplies, each with its own source so that its current is measured
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* bias: 10 uA into IBIAS from the bench's own source (with 100 MOhm of output resistance)
VBS vbsup 0 {vdd}
IB vbsup ibias 10u
RIB vbsup ibias 100meg

* clock, PD and MODE through real source impedance with real edges
VCK ck0 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk - 1n} {tclk})
RCK ck0 clk 200
VPD pd0 0 pwl(0 {vdd} {1.2*tclk} {vdd} {1.2*tclk + 5n} 0)
RPD pd0 pd 1k
VMO mo0 0 0
RMO mo0 mode 1k
* FINE high from the start: fine words
VFI fi0 0 {vddd}
RFI fi0 fine 1k

Xdut vdda vddd 0 ibias clk pd mode fine d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid dmode s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 dsvalid melsense

* the receiver: one kit inverter on each output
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

.save v(clk) v(dvalid) v(dmode) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
.save v(xdut.xcore.samp) v(xdut.xcore.e_l) v(xdut.xcore.e_h) v(xdut.xcore.vproc) v(xdut.xcore.tp) v(xdut.xcore.tn)
.save v(xdut.xcore.sel0) v(xdut.xcore.sel1) v(xdut.xcore.xfe.vcp)
.save v(xdut.xcore.xfe.nu0) v(xdut.xcore.xfe.nu1) v(xdut.xcore.xfe.nu2) v(xdut.xcore.xfe.nu3) v(xdut.xcore.xfe.nu4) v(xdut.xcore.xfe.nu5)
.save i(vdda) i(vddd) v(vdda) v(vddd)

* KLU, the sparse solver: the whole macro's operating point then converges by
* Newton steps (the default solver fell back to gmin stepping, ~1700 iterations).
.options klu

* Print step 20 ns, which is also the largest time step; the clock edges'
* breakpoints and the truncation-error control set the steps near edges. Against
* a 5 ns step at tt it gave the same codes, power within 0.01 uW and the same
* sample error, in 21 % less run time.
.control
set wr_singlescale
set wr_vecnames
tran 20n 32.17u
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
let sel0 = v(xdut.xcore.sel0)
let sel1 = v(xdut.xcore.sel1)
let vcp = v(xdut.xcore.xfe.vcp)
* each DEM unit's mirror VSD: VDDA to the unit's drain (its cascodes' source)
let vsd0 = v(vdda) - v(xdut.xcore.xfe.nu0)
let vsd1 = v(vdda) - v(xdut.xcore.xfe.nu1)
let vsd2 = v(vdda) - v(xdut.xcore.xfe.nu2)
let vsd3 = v(vdda) - v(xdut.xcore.xfe.nu3)
let vsd4 = v(vdda) - v(xdut.xcore.xfe.nu4)
let vsd5 = v(vdda) - v(xdut.xcore.xfe.nu5)
wrdata conversion_dem.txt v(clk) v(dvalid) v(dmode) dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 samp e_l e_h vproc sel0 sel1 vcp vsd0 vsd1 vsd2 vsd3 vsd4 vsd5
.endc
.end
