switch_ron: cdac_switches on-resistance, MSB settling and leakage
* Two copies of the block.
* x1 (slow ramp): E_L, E_H, VPROC all at the node voltage vx, ramped 0 ->
*   1.1 V at 0.2 V/us (quasi-static: ~0.1 pF on a plate carries 20 nA, 0.2 %
*   of the test current); H9 = 1 (BH9 on E_H), VL9 = 1 (BV9 on E_L), VP8 = 1
*   (BV8 on VPROC), H0 = 0 (BH0, a minimum delta-VBE cell, on E_L); a test
*   current is drawn from each of those plates and R_on = port-to-plate drop /
*   current. (A DC sweep of the whole block needed gmin stepping at every
*   point and was dropped.)
*   TP and S held at +50 mV, TN at 0 V by sources: their currents give the
*   reset leakage that the comparator sees (TP against TN).
* x2 (transient): E_L, E_H from kit pnps (pnp_05v5_W3p40L3p40, collector and
*   base at VSS) at 10 and 50 uA, VPROC from a kit nfet diode (0.42/0.15) at
*   10 uA: the corner's own VBE, r_e and VPROC. Bottom plates loaded by kit
*   MIMs in the array's topology, sized to the bank capacitances at cap high
*   (bit 9: 62 x 62 um = 8.6 pF, the other bits in proportion), top plates on
*   TP (and S for BV3..0), TN with an equal dummy. Controls from sources with 1 kOhm and 0.2 ns edges
*   (sc_hd flop outputs). States: A temperature sample, B process sample,
*   C trial with every BH on E_L and every BV on E_L (most off switches from
*   E_L to VSS); then H9 1 -> 0 -> 1 for the MSB settling.
* Prints: R_on against node voltage, ron_<cell>_<node mV>_kohm at 300, 500,
* 700, 900 and 1100 mV for msb (BH9 on E_H), bhmin (BH0 on E_L), bv9 (BV9 on
* E_L) and bv8 (BV8 on VPROC); ron_msb_0p9_kohm, ron_msb_max_kohm (0.5..1.0 V),
* ron_bv9_el_max_kohm (0.55..0.85 V), ron_bv8_vproc_max_kohm (0.45..0.8 V),
* settle_msb_ns (H9 input edge to |BH9 - final| < 17 uV, final = 833 ns after
* the edge; worse of the two directions), el_leak_na (largest of A, B, C),
* vproc_leak_na (A, C), rst_leak_pa (TP reset at 50 mV minus TN reset at 0 V).

.option method=gear
vdda vdda 0 {vdd}

* x1: on-resistance on a slow ramp
vx ex 0 pwl(0 0 0.2u 0 5.7u 1.1)
vsel1 el1 ex 0
vseh1 eh1 ex 0
vsep1 ep1 ex 0
vhi1 hi1 0 {vdd}
vlo1 lo1 0 0
x1 vdda 0 lo1 el1 eh1 ep1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 hi1
+ lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 hi1 lo1 lo1 lo1 lo1 hi1 lo1 az1
+ bh1_0 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 bh1_7 bh1_8 bh1_9 bv1_0 bv1_1 bv1_2 bv1_3 bv1_4 bv1_5 bv1_6 bv1_7 bv1_8 bv1_9 tp1 tn1 s1
+ cdac_switches
itst9 bh1_9 0 10u
itstv9 bv1_9 0 1u
itstp8 bv1_8 0 0.5u
itst0 bh1_0 0 0.5u
vtp1 tp1 0 50m
vtn1 tn1 0 0
vs1 s1 0 50m

* x2: transient
* pnp emitters at 10 and 50 uA; 0 V senses between the emitters and the block
il vdda el_e 10u
ih vdda eh_e 50u
ip vdda ep_d 10u
xqpl 0 0 el_e sky130_fd_pr__pnp_05v5_W3p40L3p40
xqph 0 0 eh_e sky130_fd_pr__pnp_05v5_W3p40L3p40
xpd ep_d ep_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vsel el_e el2 0
vseh eh_e eh2 0
vsep ep_d ep2 0

* controls: ideal sources behind 1 kOhm, 0.2 ns edges
* SAMP 1 in A and B (0-3 us), 0 from 3 us
vsamp samp_s 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)
rsamp samp_s samp2 1k
vpd pd_s 0 0
rpd pd_s pd2 1k
* H (all but 9): 1 in A, 0 from 1.5 us
vhall hall 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0)
rh0 hall h2_0 1k
rh1 hall h2_1 1k
rh2 hall h2_2 1k
rh3 hall h2_3 1k
rh4 hall h2_4 1k
rh5 hall h2_5 1k
rh6 hall h2_6 1k
rh7 hall h2_7 1k
rh8 hall h2_8 1k
* H9: 1 in A, 0 in B and C, 1 at 4.5 us, 0 at 5.5 us
vh9 h9s 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 4.5u 0 4.5002u {vdd} 5.5u {vdd} 5.5002u 0)
rh9 h9s h2_9 1k
* VL all: 1 in C (3 us on), 0 before
vvl vls 0 pwl(0 0 3u 0 3.0002u {vdd})
rvl0 vls vl2_0 1k
rvl1 vls vl2_1 1k
rvl2 vls vl2_2 1k
rvl3 vls vl2_3 1k
rvl4 vls vl2_4 1k
rvl5 vls vl2_5 1k
rvl6 vls vl2_6 1k
rvl7 vls vl2_7 1k
rvl8 vls vl2_8 1k
rvl9 vls vl2_9 1k
* VP9..4: 1 in B only
vvp vps 0 pwl(0 0 1.5u 0 1.5002u {vdd} 3u {vdd} 3.0002u 0)
rvp4 vps vp2_4 1k
rvp5 vps vp2_5 1k
rvp6 vps vp2_6 1k
rvp7 vps vp2_7 1k
rvp8 vps vp2_8 1k
rvp9 vps vp2_9 1k

x2 vdda 0 pd2 el2 eh2 ep2 samp2 h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 h2_6 h2_7 h2_8 h2_9
+ vl2_0 vl2_1 vl2_2 vl2_3 vl2_4 vl2_5 vl2_6 vl2_7 vl2_8 vl2_9 vp2_4 vp2_5 vp2_6 vp2_7 vp2_8 vp2_9 az2
+ bh2_0 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 bh2_6 bh2_7 bh2_8 bh2_9 bv2_0 bv2_1 bv2_2 bv2_3 bv2_4 bv2_5 bv2_6 bv2_7 bv2_8 bv2_9 tp2 tn2 s2
+ cdac_switches

* loads: the array's topology, from kit MIMs sized for the bank at cap high
* (unit 2.5 um: 16.8 fF; 2^i units -> side sqrt(2^i)*(2.5+0.245)-0.245 um):
* BH[i] and BV[9..4] to TP, BV[3..0] to S, a 1-unit bridge S-TP; TN carries
* an equal dummy (82 x 82 um, ~15 pF) to VSS. TP floats once the reset is off.
xcbh9 tp2 bh2_9 sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xcbh8 tp2 bh2_8 sky130_fd_pr__cap_mim_m3_1 w=43.7 l=43.7
xcbh7 tp2 bh2_7 sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8
xcbh6 tp2 bh2_6 sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
xcbh5 tp2 bh2_5 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xcbh4 tp2 bh2_4 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
xcbh3 tp2 bh2_3 sky130_fd_pr__cap_mim_m3_1 w=7.52 l=7.52
xcbh2 tp2 bh2_2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
xcbh1 tp2 bh2_1 sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64
xcbh0 tp2 bh2_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcbv9 tp2 bv2_9 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xcbv8 tp2 bv2_8 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
xcbv7 tp2 bv2_7 sky130_fd_pr__cap_mim_m3_1 w=7.52 l=7.52
xcbv6 tp2 bv2_6 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
xcbv5 tp2 bv2_5 sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64
xcbv4 tp2 bv2_4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcbv3 s2 bv2_3 sky130_fd_pr__cap_mim_m3_1 w=7.52 l=7.52
xcbv2 s2 bv2_2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
xcbv1 s2 bv2_1 sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64
xcbv0 s2 bv2_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcbr s2 tp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xctn tn2 0 sky130_fd_pr__cap_mim_m3_1 w=82 l=82
* AZ: preamp switch gates, ~150 fF
xcaz az2 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
save v(ex) v(el1) v(eh1) v(ep1) v(bh1_9) v(bh1_0) v(bv1_9) v(bv1_8) i(vtp1) i(vtn1)
+ v(bh2_9) i(vsel) i(vsep)
tran 1n 6.4u
* on-resistance: vx = 0.2 V/us * (t - 0.2 us)
let rbh = (v(eh1) - v(bh1_9)) / 10e-6 / 1000
let rbv = (v(el1) - v(bv1_9)) / 1e-6 / 1000
let rbp = (v(ep1) - v(bv1_8)) / 0.5e-6 / 1000
let rb0 = (v(el1) - v(bh1_0)) / 0.5e-6 / 1000
* against node voltage: 300, 500, 700, 900, 1100 mV at 1.7, 2.7, 3.7, 4.7, 5.7 us
meas tran ron_msb_300_kohm find rbh at=1.7u
meas tran ron_msb_500_kohm find rbh at=2.7u
meas tran ron_msb_700_kohm find rbh at=3.7u
meas tran ron_msb_900_kohm find rbh at=4.7u
meas tran ron_msb_1100_kohm find rbh at=5.7u
meas tran ron_bhmin_300_kohm find rb0 at=1.7u
meas tran ron_bhmin_500_kohm find rb0 at=2.7u
meas tran ron_bhmin_700_kohm find rb0 at=3.7u
meas tran ron_bhmin_900_kohm find rb0 at=4.7u
meas tran ron_bhmin_1100_kohm find rb0 at=5.7u
meas tran ron_bv9_300_kohm find rbv at=1.7u
meas tran ron_bv9_500_kohm find rbv at=2.7u
meas tran ron_bv9_700_kohm find rbv at=3.7u
meas tran ron_bv9_900_kohm find rbv at=4.7u
meas tran ron_bv9_1100_kohm find rbv at=5.7u
meas tran ron_bv8_300_kohm find rbp at=1.7u
meas tran ron_bv8_500_kohm find rbp at=2.7u
meas tran ron_bv8_700_kohm find rbp at=3.7u
meas tran ron_bv8_900_kohm find rbp at=4.7u
meas tran ron_bv8_1100_kohm find rbp at=5.7u
meas tran ron_msb_0p9_kohm find rbh at=4.7u
meas tran ron_msb_max_kohm max rbh from=2.7u to=5.2u
meas tran ron_bv9_el_max_kohm max rbv from=2.95u to=4.45u
meas tran ron_bv8_vproc_max_kohm max rbp from=2.45u to=4.2u
* reset leakage, TP at 50 mV against TN at 0 V
meas tran itp avg i(vtp1) from=1u to=1.5u
meas tran itn avg i(vtn1) from=1u to=1.5u
let rst_leak_pa = abs(itp - itn) * 1e12
print rst_leak_pa
* leakage from E_L and VPROC into x2
let ibl = i(vsel)
let ibp = i(vsep)
meas tran ila avg ibl from=1.3u to=1.5u
meas tran ilb avg ibl from=2.8u to=3.0u
meas tran ilc avg ibl from=4.3u to=4.5u
meas tran ipa avg ibp from=1.3u to=1.5u
meas tran ipc avg ibp from=4.3u to=4.5u
let el_leak_na = max(max(abs(ila), abs(ilb)), abs(ilc)) * 1e9
let vproc_leak_na = max(abs(ipa), abs(ipc)) * 1e9
print el_leak_na vproc_leak_na
* MSB settling, both directions
meas tran vfu find v(bh2_9) at=5.333u
meas tran vfd find v(bh2_9) at=6.333u
let eu = abs(v(bh2_9) - vfu)
let ed = abs(v(bh2_9) - vfd)
meas tran tu when eu=17e-6 fall=last from=4.5u to=5.333u
meas tran td when ed=17e-6 fall=last from=5.5u to=6.333u
let settle_msb_ns = max(tu - 4.5001e-6, td - 5.5001e-6) * 1e9
print settle_msb_ns
.endc
.end
