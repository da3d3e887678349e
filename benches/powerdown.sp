* powerdown: supply current with PD high, whole macro on transistors
* PD is held high, the clock runs, MODE toggles, and IBIAS comes from its own
* source (its 10 uA is sunk to VSS inside the macro in PD and must not count
* as supply current). melsense_core takes each block's analog supply on its
* own port, so each block's current is read from its own 0 V sense: the
* front end (VFE), the switch drivers (VSW), the preamp (VPA), the latch (VSA).
* Currents are means over 4 us of a transient (a failed operating point would
* silently become a transient anyway and could leave latches undecided).
* Prints ivdda_ua (the sum of the four analog supplies), i_fe_ua, i_sw_ua,
* i_pa_ua, i_sa_ua, the logic's i_vddd_ua (not part of the analog figure) and
* ibias_v, the IBIAS pin's voltage in PD (design review R5: at most 0.1 V).

.include ../spice/melsense.spice
.param tclk = {1/1.2e6}

VFE vfe 0 {vdd}
VSW vsw 0 {vdd}
VPA vpa 0 {vdd}
VSA vsa 0 {vdd}
VDDD vddd 0 {vddd}
VBS vbsup 0 {vdd}
IB vbsup ibias 10u
RIB vbsup ibias 100meg

VCK ck0 0 pulse(0 {vddd} {0.5*tclk} 1n 1n {0.5*tclk - 1n} {tclk})
RCK ck0 clk 200
VPD pd0 0 {vdd}
RPD pd0 pd 1k
VMO mo0 0 pulse(0 {vddd} {3*tclk} 5n 5n {6*tclk} {12*tclk})
RMO mo0 mode 1k
* FINE low: plain words (unit 0 on E_L)
VFI fi0 0 0
RFI fi0 fine 1k

Xdut vfe vsw vpa vsa vddd 0 ibias clk pd mode fine d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid dmode s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 dsvalid melsense_core
XL0 d0 0 0 vddd vddd r0 sky130_fd_sc_hd__inv_1
XLV dvalid 0 0 vddd vddd rv sky130_fd_sc_hd__inv_1
XLS dsvalid 0 0 vddd vddd rsv sky130_fd_sc_hd__inv_1

.save i(vfe) i(vsw) i(vpa) i(vsa) i(vddd) v(ibias)

* KLU, the sparse solver: the whole macro's operating point then converges by
* Newton steps (the default solver fell back to gmin stepping, ~1700 iterations).
.options klu

.control
tran 2n 6u
meas tran afe avg i(vfe) from=2u to=6u
meas tran asw avg i(vsw) from=2u to=6u
meas tran apa avg i(vpa) from=2u to=6u
meas tran asa avg i(vsa) from=2u to=6u
meas tran add avg i(vddd) from=2u to=6u
meas tran ibias_v avg v(ibias) from=2u to=6u
let i_fe_ua = -afe*1e6
let i_sw_ua = -asw*1e6
let i_pa_ua = -apa*1e6
let i_sa_ua = -asa*1e6
let i_vddd_ua = -add*1e6
let ivdda_ua = i_fe_ua + i_sw_ua + i_pa_ua + i_sa_ua
print ivdda_ua i_fe_ua i_sw_ua i_pa_ua i_sa_ua i_vddd_ua
.endc
.end
