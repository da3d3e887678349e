release: cdac_switches release ordering, break-before-make, rail wake-up
* One block. E_L, E_H: kit pnps (pnp_05v5_W3p40L3p40, collector and base at
* VSS) fed 10 and 50 uA; VPROC: kit nfet diode 0.42/0.15 at 10 uA; the
* currents are 0 while PD = 1 (the frontend is off then) and rise over 0.2 us
* after PD falls. Loads: BH9 62 x 62 um MIM (8.6 pF, 512 units at cap high),
* BH8 half of it, BV9 32 units, TP and TN 15 pF, AZ 150 fF (preamp switch
* gates). Controls from sources behind 1 kOhm with 0.2 ns edges (sc_hd flop
* outputs).
* Sequence: PD = 1 until 0.5 us (SAMP = 1, temperature sample state), PD falls;
*   1.5 us: SAMP falls, H9 1 -> 0, VL9 0 -> 1              (event 1)
*   2.5 us: SAMP rises with the process sample state (H = 0, VP9..4 = 1)
*   3.5 us: SAMP falls, H9 0 -> 1, VP9 1 -> 0, VL9 0 -> 1   (event 2)
* Thresholds: a switch begins to conduct when its NMOS gate rises past 10 % of
* the driver rail or its PMOS gate falls past 90 %; it is off when its NMOS gate
* is below 10 % and its PMOS gate above 90 % (conservative: the switched nodes
* sit at 0.5..0.9 V, so neither device conducts near those points).
* Prints (worse of the two events): gap_rst_az_ns (RST 50 % fall to AZ 50 %
* fall), gap_az_plate_ns (AZ 50 % fall to the first switch of BH9 or BV9
* beginning to conduct), gap_az_break_ns (AZ 50 % fall to the first old-path
* gate of BH9 or BV9 leaving its rail by 10 %), delay_total_ns (SAMP input 50 %
* fall to the last new path of BH9 and BV9 fully on, 10/90 %), bbm_ns (MSB, BH9:
* old path off to new path beginning to conduct), bbm_bv_ns (the same for BV9:
* VSS -> E_L in event 1, VPROC -> E_L in event 2), rail_wake_ns (PD 50 % fall to
* the driver rail at 90 % of VDDA), ivdda_pd_na (VDDA current in PD, 0.3-0.45 us),
* plate_pd_mv (largest |V| of BH9, BH8, BV9 in PD).

.option method=gear
vdda vdda 0 {vdd}
vbias vb 0 {vdd}

* frontend stand-in: current sources off in PD, on over 0.2 us from 0.55 us
il vb el_e pwl(0 0 0.55u 0 0.75u 10u)
ih vb eh_e pwl(0 0 0.55u 0 0.75u 50u)
ip vb ep_d pwl(0 0 0.55u 0 0.75u 10u)
xqpl 0 0 el_e sky130_fd_pr__pnp_05v5_W3p40L3p40
xqph 0 0 eh_e sky130_fd_pr__pnp_05v5_W3p40L3p40
xpd ep_d ep_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* controls (1 kOhm, 0.2 ns edges)
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
rpd pd_s pd 1k
vsamp samp_s 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 2.5u 0 2.5002u {vdd} 3.5u {vdd} 3.5002u 0)
rsamp samp_s samp 1k
* H8..H0: 1 in the temperature sample and trial, 0 from 2.5 us (process)
vhall hall 0 pwl(0 {vdd} 2.5u {vdd} 2.5002u 0)
rh0 hall h0 1k
rh1 hall h1 1k
rh2 hall h2 1k
rh3 hall h3 1k
rh4 hall h4 1k
rh5 hall h5 1k
rh6 hall h6 1k
rh7 hall h7 1k
rh8 hall h8 1k
vh9 h9s 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 3.5u 0 3.5002u {vdd})
rh9 h9s h9 1k
* VL9: 1 in each first trial; 0 in the sample states
vvl9 vl9s 0 pwl(0 0 1.5u 0 1.5002u {vdd} 2.5u {vdd} 2.5002u 0 3.5u 0 3.5002u {vdd})
rvl9 vl9s vl9 1k
vvl0 vl0s 0 0
rvl0 vl0s vl0 1k
rvl1 vl0s vl1 1k
rvl2 vl0s vl2 1k
rvl3 vl0s vl3 1k
rvl4 vl0s vl4 1k
rvl5 vl0s vl5 1k
rvl6 vl0s vl6 1k
rvl7 vl0s vl7 1k
rvl8 vl0s vl8 1k
* VP9..4: 1 in the process sample state only (2.5-3.5 us)
vvp vps 0 pwl(0 0 2.5u 0 2.5002u {vdd} 3.5u {vdd} 3.5002u 0)
rvp4 vps vp4 1k
rvp5 vps vp5 1k
rvp6 vps vp6 1k
rvp7 vps vp7 1k
rvp8 vps vp8 1k
rvp9 vps vp9 1k

x1 vdda 0 pd el_e eh_e ep_d samp h0 h1 h2 h3 h4 h5 h6 h7 h8 h9
+ vl0 vl1 vl2 vl3 vl4 vl5 vl6 vl7 vl8 vl9 vp4 vp5 vp6 vp7 vp8 vp9 az
+ bh0 bh1 bh2 bh3 bh4 bh5 bh6 bh7 bh8 bh9 bv0 bv1 bv2 bv3 bv4 bv5 bv6 bv7 bv8 bv9 tp tn s
+ cdac_switches

xcbh9 bh9 0 sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xcbh8 bh8 0 sky130_fd_pr__cap_mim_m3_1 w=43.7 l=43.7
xcbv9 bv9 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xctp tp 0 sky130_fd_pr__cap_mim_m3_1 w=82 l=82
xctn tn 0 sky130_fd_pr__cap_mim_m3_1 w=82 l=82
xcs s 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcaz az 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
save v(samp) v(pd) v(az) v(vdda) i(vdda) v(bh9) v(bh8) v(bv9) v(x1.rst) v(x1.vr)
+ v(x1.xbh9.ghn) v(x1.xbh9.ghp) v(x1.xbh9.gln) v(x1.xbh9.glp)
+ v(x1.xbv9.gen) v(x1.xbv9.gep) v(x1.xbv9.gpn) v(x1.xbv9.gpp) v(x1.xbv9.gsn)
* print step 1 ns; largest step 5 ns between edges (the truncation-error control
* takes sub-ns steps through every edge): against a 1 ns largest step at tt every
* gap and delay moved by at most 4 ps, in half the run time (2026-12-26)
tran 1n 4u 0 5n
let vr = v(x1.vr)
let samp_n = v(samp) / v(vdda)
let pd_n = v(pd) / v(vdda)
let rst_n = v(x1.rst) / v(vdda)
let az_n = v(az) / v(vdda)
let vr_n = v(x1.vr) / v(vdda)
* gate voltages as fractions of the driver rail
let ghn = v(x1.xbh9.ghn) / vr
let ghp = v(x1.xbh9.ghp) / vr
let gln = v(x1.xbh9.gln) / vr
let glp = v(x1.xbh9.glp) / vr
let gen = v(x1.xbv9.gen) / vr
let gep = v(x1.xbv9.gep) / vr
let gpn = v(x1.xbv9.gpn) / vr
let gpp = v(x1.xbv9.gpp) / vr
let gsn = v(x1.xbv9.gsn) / vr

* power-down and wake-up
meas tran ipd avg i(vdda) from=0.3u to=0.45u
let ivdda_pd_na = abs(ipd) * 1e9
meas tran vbh9pd max v(bh9) from=0.3u to=0.45u
meas tran vbh8pd max v(bh8) from=0.3u to=0.45u
meas tran vbv9pd max v(bv9) from=0.3u to=0.45u
let plate_pd_mv = max(max(abs(vbh9pd), abs(vbh8pd)), abs(vbv9pd)) * 1e3
meas tran tpdf when pd_n=0.5 fall=1
meas tran tvr when vr_n=0.9 rise=1 td=0.45u
let rail_wake_ns = (tvr - tpdf) * 1e9

* event 1 (1.5 us): H9 1 -> 0 (BH9 E_H -> E_L), VL9 0 -> 1 (BV9 VSS -> E_L)
meas tran s1 when samp_n=0.5 fall=1 td=1.4u
meas tran r1 when rst_n=0.5 fall=1 td=1.4u
meas tran a1 when az_n=0.5 fall=1 td=1.4u
* old paths leave their rails (break begins)
meas tran b1h when ghn=0.9 fall=1 td=1.4u
meas tran b1s when gsn=0.9 fall=1 td=1.4u
* old paths fully off
meas tran o1hn when ghn=0.1 fall=1 td=1.4u
meas tran o1hp when ghp=0.9 rise=1 td=1.4u
* new paths begin to conduct
meas tran m1lp when glp=0.9 fall=1 td=1.4u
meas tran m1ln when gln=0.1 rise=1 td=1.4u
meas tran m1ep when gep=0.9 fall=1 td=1.4u
meas tran m1en when gen=0.1 rise=1 td=1.4u
* new paths fully on
meas tran f1lp when glp=0.1 fall=1 td=1.4u
meas tran f1ln when gln=0.9 rise=1 td=1.4u
meas tran f1ep when gep=0.1 fall=1 td=1.4u
meas tran f1en when gen=0.9 rise=1 td=1.4u

* event 2 (3.5 us): H9 0 -> 1 (BH9 E_L -> E_H), VP9 1 -> 0, VL9 0 -> 1 (BV9 VPROC -> E_L)
meas tran s2 when samp_n=0.5 fall=1 td=3.4u
meas tran r2 when rst_n=0.5 fall=1 td=3.4u
meas tran a2 when az_n=0.5 fall=1 td=3.4u
meas tran b2l when gln=0.9 fall=1 td=3.4u
meas tran b2p when gpn=0.9 fall=1 td=3.4u
meas tran o2ln when gln=0.1 fall=1 td=3.4u
meas tran o2lp when glp=0.9 rise=1 td=3.4u
meas tran m2hp when ghp=0.9 fall=1 td=3.4u
meas tran m2hn when ghn=0.1 rise=1 td=3.4u
meas tran m2ep when gep=0.9 fall=1 td=3.4u
meas tran m2en when gen=0.1 rise=1 td=3.4u
meas tran f2hp when ghp=0.1 fall=1 td=3.4u
meas tran f2hn when ghn=0.9 rise=1 td=3.4u
meas tran f2ep when gep=0.1 fall=1 td=3.4u
meas tran f2en when gen=0.9 rise=1 td=3.4u

* BV9: old VSS path (event 1) and VPROC path (event 2) fully off
meas tran o1sn when gsn=0.1 fall=1 td=1.4u
meas tran o2pn when gpn=0.1 fall=1 td=3.4u
meas tran o2pp when gpp=0.9 rise=1 td=3.4u

let gap_rst_az_ns = min(a1 - r1, a2 - r2) * 1e9
let make1 = min(min(m1lp, m1ln), min(m1ep, m1en))
let make2 = min(min(m2hp, m2hn), min(m2ep, m2en))
let gap_az_plate_ns = min(make1 - a1, make2 - a2) * 1e9
let gap_az_break_ns = min(min(b1h, b1s) - a1, min(b2l, b2p) - a2) * 1e9
let on1 = max(max(f1lp, f1ln), max(f1ep, f1en))
let on2 = max(max(f2hp, f2hn), max(f2ep, f2en))
let delay_total_ns = max(on1 - s1, on2 - s2) * 1e9
let bbm_ns = min(min(m1lp, m1ln) - max(o1hn, o1hp), min(m2hp, m2hn) - max(o2ln, o2lp)) * 1e9
let bbm_bv_ns = min(min(m1ep, m1en) - o1sn, min(m2ep, m2en) - max(o2pn, o2pp)) * 1e9
print gap_rst_az_ns gap_az_plate_ns gap_az_break_ns delay_total_ns bbm_ns bbm_bv_ns rail_wake_ns ivdda_pd_na plate_pd_mv
.endc
.end
