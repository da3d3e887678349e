frontend_dc: frontend operating point, power-down, wake-up and DAC-kick settling
* Block bench of the frontend (no row of its own). One transient:
*   0-3 us    PD = 1: VDDA current of the frontend (ipd_ua), VDDD current of its SEL level
*             shifters (ipd_vddd_na) and the IBIAS pin (ibias_pd_v)
*   3 us      PD falls: wake settling time (wake_us) of E_L, E_H - E_L and VPROC
*   9-10 us   operating point: e_l, e_h, dvbe_mv, vproc, ibias_v, ivdda_ua, mirror margins,
*             branch currents at 10 us: pnp emitters i_el_ua, i_eh_ua (ratio i_ratio, 5 by
*             unit count), sense diode i_vproc_ua (drain current of its cascode)
*   10-16 us  DAC kicks on E_L / E_H, each read 400 ns after it against its settled value
* Loads: 7.5 pF fixed on E_H plus a 7.2 pF MSB-like MIM switched between E_H and E_L
* (sample state: 14.7 pF on E_H), 1 pF on E_L, a 0.45 pF VBE-bit-like MIM switched
* between VSS and E_L; IBP loaded by a preamp-like PMOS diode on its own supply.
* Bench switches are kit lvt transmission gates driven through 1 kOhm with 0.2 ns edges.
* SEL[5:0] held in state 0 (000001, the plain state: unit 0 on E_L, units 1-5 on E_H),
* at VDDD levels through 1 kOhm like the other controls. Mirror margins are printed for
* every DEM unit (marg_u<k>_mir) and for each unit's conducting cascode (marg_u<k>_cas).

.param tpd=3u tk1=10u tk2=12u tk3=14u tk4=16u tstop=18u

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vp   VDDP 0 {vdd}
* IBIAS: 10 uA into the macro from the bench's own source
Ibias 0 IBIAS 10u
* PD: full swing on VDDA, through 1 kOhm, 0.2 ns edges
Vpd pd_src 0 PWL(0 {vdd} {tpd} {vdd} {tpd+0.2n} 0)
Rpd pd_src PD 1k
* SEL: state 0 (000001) at VDDD levels through 1 kOhm
Vs0 s0_src 0 {vddd}
Vs1 s1_src 0 0
Vs2 s2_src 0 0
Vs3 s3_src 0 0
Vs4 s4_src 0 0
Vs5 s5_src 0 0
Rs0 s0_src SEL0 1k
Rs1 s1_src SEL1 1k
Rs2 s2_src SEL2 1k
Rs3 s3_src SEL3 1k
Rs4 s4_src SEL4 1k
Rs5 s5_src SEL5 1k

Xdut VDDA VDDD 0 IBIAS PD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 E_L E_H VPROC IBP frontend

* IBP load: a preamp-like PMOS diode from its supply to IBP (the front end sinks 2.5 uA)
XMPIBP IBP IBP VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC loads (kit MIMs; top plates on VSS stand for the low-impedance TP side)
XCEH E_H 0 sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XCEL E_L 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCMSB BMSB 0 sky130_fd_pr__cap_mim_m3_1 w=57 l=57
XCV9 BV9 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.subckt bench_tg A B EN ENB
XN A EN B 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP A ENB B BP sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
VBP BP 0 {vdd}
.ends bench_tg

* MSB bottom plate: on E_H until tk1, on E_L tk1..tk3, on E_H after; break-before-make 3 ns
Vmh  mh_s  0 PWL(0 {vdd} {tk1} {vdd} {tk1+0.2n} 0 {tk3+3n} 0 {tk3+3.2n} {vdd})
Vmhb mhb_s 0 PWL(0 0 {tk1} 0 {tk1+0.2n} {vdd} {tk3+3n} {vdd} {tk3+3.2n} 0)
Vml  ml_s  0 PWL(0 0 {tk1+3n} 0 {tk1+3.2n} {vdd} {tk3} {vdd} {tk3+0.2n} 0)
Vmlb mlb_s 0 PWL(0 {vdd} {tk1+3n} {vdd} {tk1+3.2n} 0 {tk3} 0 {tk3+0.2n} {vdd})
Rmh  mh_s  mh  1k
Rmhb mhb_s mhb 1k
Rml  ml_s  ml  1k
Rmlb mlb_s mlb 1k
XSMH BMSB E_H mh mhb bench_tg
XSML BMSB E_L ml mlb bench_tg
* VBE bit: on VSS until tk2, on E_L tk2..tk4, on VSS after
Vvl  vl_s  0 PWL(0 0 {tk2+3n} 0 {tk2+3.2n} {vdd} {tk4} {vdd} {tk4+0.2n} 0)
Vvlb vlb_s 0 PWL(0 {vdd} {tk2+3n} {vdd} {tk2+3.2n} 0 {tk4} 0 {tk4+0.2n} {vdd})
Vvs  vs_s  0 PWL(0 {vdd} {tk2} {vdd} {tk2+0.2n} 0 {tk4+3n} 0 {tk4+3.2n} {vdd})
Vvsb vsb_s 0 PWL(0 0 {tk2} 0 {tk2+0.2n} {vdd} {tk4+3n} {vdd} {tk4+3.2n} 0)
Rvl  vl_s  vl  1k
Rvlb vlb_s vlb 1k
Rvs  vs_s  vs  1k
Rvsb vsb_s vsb 1k
XSVL BV9 E_L vl vlb bench_tg
XSVS BV9 0 vs vsb bench_tg

.save v(VDDA) v(E_L) v(E_H) v(VPROC) v(IBIAS) v(IBP) i(Vdda) i(Vddd) i(Vp)
+ v(xdut.vgp) v(xdut.vcp) v(xdut.np) v(xdut.nr)
+ v(xdut.nu0) @m.xdut.xmu0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmul0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ v(xdut.nu1) @m.xdut.xmu1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmuh1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ v(xdut.nu2) @m.xdut.xmu2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmuh2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ v(xdut.nu3) @m.xdut.xmu3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmuh3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ v(xdut.nu4) @m.xdut.xmu4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmuh4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ v(xdut.nu5) @m.xdut.xmu5.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmuh5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmpp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmppc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @q.xdut.xql1.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh1.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @q.xdut.xql2.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh2.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @q.xdut.xql3.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh3.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @q.xdut.xql4.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh4.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @q.xdut.xql5.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh5.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @q.xdut.xql6.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh6.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @q.xdut.xql7.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh7.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @q.xdut.xql8.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] @q.xdut.xqh8.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
+ @m.xdut.xmppc.msky130_fd_pr__pfet_01v8_lvt[id]

* tolerances well below the 10 uV read on E_H - E_L
.options reltol=1e-5 vntol=1e-8

.control
tran 1n 18u 0 5n
* power-down
meas tran ipd_a avg i(Vdda) from=2u to=3u
meas tran ipdd_a avg i(Vddd) from=2u to=3u
meas tran ibias_pd_v find v(IBIAS) at=3u
let ipd_ua = -ipd_a*1e6
let ipd_vddd_na = -ipdd_a*1e9
print ipd_ua ipd_vddd_na
* operating point (end of the settled stretch)
meas tran op_el find v(E_L) at=10u
meas tran op_eh find v(E_H) at=10u
meas tran op_vp find v(VPROC) at=10u
meas tran ibias_v find v(IBIAS) at=10u
meas tran ia avg i(Vdda) from=9u to=10u
meas tran ip avg i(Vp) from=9u to=10u
let dvbe_mv = (op_eh - op_el)*1e3
let ivdda_ua = -ia*1e6
let iibp_ua = -ip*1e6
print dvbe_mv ivdda_ua iibp_ua
* branch currents (emitter currents of the pnp pair; sense branch from its cascode)
* each side of the pair is eight pnp in parallel: its emitter current is their sum
let iel_sum = @q.xdut.xql1.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xql2.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xql3.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xql4.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xql5.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xql6.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xql7.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xql8.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
let ieh_sum = @q.xdut.xqh1.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xqh2.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xqh3.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xqh4.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xqh5.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xqh6.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xqh7.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie] + @q.xdut.xqh8.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ie]
meas tran ie_l find iel_sum at=10u
meas tran ie_h find ieh_sum at=10u
meas tran id_p find @m.xdut.xmppc.msky130_fd_pr__pfet_01v8_lvt[id] at=10u
let i_el_ua = abs(ie_l)*1e6
let i_eh_ua = abs(ie_h)*1e6
let i_ratio = abs(ie_h/ie_l)
let i_vproc_ua = abs(id_p)*1e6
print i_el_ua i_eh_ua i_ratio i_vproc_ua
* operating-point figures e_l, e_h, vproc are printed at the end
* mirror margins: VSD - vdsat of the mirror device and of its cascode, per branch
meas tran vdda_v find v(VDDA) at=10u
meas tran nu0_v find v(xdut.nu0) at=10u
meas tran nu1_v find v(xdut.nu1) at=10u
meas tran nu2_v find v(xdut.nu2) at=10u
meas tran nu3_v find v(xdut.nu3) at=10u
meas tran nu4_v find v(xdut.nu4) at=10u
meas tran nu5_v find v(xdut.nu5) at=10u
meas tran np_v find v(xdut.np) at=10u
meas tran vgp_v find v(xdut.vgp) at=10u
meas tran vcp_v find v(xdut.vcp) at=10u
meas tran dsu0 find @m.xdut.xmu0.msky130_fd_pr__pfet_01v8[vdsat] at=10u
meas tran dsc0 find @m.xdut.xmul0.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=10u
meas tran dsu1 find @m.xdut.xmu1.msky130_fd_pr__pfet_01v8[vdsat] at=10u
meas tran dsc1 find @m.xdut.xmuh1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=10u
meas tran dsu2 find @m.xdut.xmu2.msky130_fd_pr__pfet_01v8[vdsat] at=10u
meas tran dsc2 find @m.xdut.xmuh2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=10u
meas tran dsu3 find @m.xdut.xmu3.msky130_fd_pr__pfet_01v8[vdsat] at=10u
meas tran dsc3 find @m.xdut.xmuh3.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=10u
meas tran dsu4 find @m.xdut.xmu4.msky130_fd_pr__pfet_01v8[vdsat] at=10u
meas tran dsc4 find @m.xdut.xmuh4.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=10u
meas tran dsu5 find @m.xdut.xmu5.msky130_fd_pr__pfet_01v8[vdsat] at=10u
meas tran dsc5 find @m.xdut.xmuh5.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=10u
meas tran dsp find @m.xdut.xmpp.msky130_fd_pr__pfet_01v8[vdsat] at=10u
meas tran dspc find @m.xdut.xmppc.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=10u
meas tran dsn1 find @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat] at=10u
let marg_u0_mir = vdda_v - nu0_v - abs(dsu0)
let marg_u0_cas = nu0_v - op_el - abs(dsc0)
let marg_u1_mir = vdda_v - nu1_v - abs(dsu1)
let marg_u1_cas = nu1_v - op_eh - abs(dsc1)
let marg_u2_mir = vdda_v - nu2_v - abs(dsu2)
let marg_u2_cas = nu2_v - op_eh - abs(dsc2)
let marg_u3_mir = vdda_v - nu3_v - abs(dsu3)
let marg_u3_cas = nu3_v - op_eh - abs(dsc3)
let marg_u4_mir = vdda_v - nu4_v - abs(dsu4)
let marg_u4_cas = nu4_v - op_eh - abs(dsc4)
let marg_u5_mir = vdda_v - nu5_v - abs(dsu5)
let marg_u5_cas = nu5_v - op_eh - abs(dsc5)
* state 0: unit 0 is the E_L branch, unit 1 stands for the E_H branches
let marg_el_mir = marg_u0_mir
let marg_el_cas = marg_u0_cas
let marg_eh_mir = min(min(min(marg_u1_mir, marg_u2_mir), min(marg_u3_mir, marg_u4_mir)), marg_u5_mir)
let marg_eh_cas = min(min(min(marg_u1_cas, marg_u2_cas), min(marg_u3_cas, marg_u4_cas)), marg_u5_cas)
let vsd_u0 = vdda_v - nu0_v
let vsd_u1 = vdda_v - nu1_v
let marg_vp_mir = vdda_v - np_v - abs(dsp)
let marg_vp_cas = np_v - op_vp - abs(dspc)
let marg_mn1 = vgp_v - abs(dsn1)
print marg_u0_mir marg_u1_mir marg_u2_mir marg_u3_mir marg_u4_mir marg_u5_mir
print marg_u0_cas marg_u1_cas marg_u2_cas marg_u3_cas marg_u4_cas marg_u5_cas
print marg_el_mir marg_el_cas marg_eh_mir marg_eh_cas marg_vp_mir marg_vp_cas marg_mn1 vgp_v vcp_v vsd_u0 vsd_u1
* wake-up: last time after PD falls that E_L is 0.2 mV, E_H - E_L 10 uV or VPROC 1 mV
* away from its value at 9.9 us (6.9 us after release); errors masked to 3..9.9 us
let dvv = v(E_H) - v(E_L)
let wwin = (time gt 3u) * (time lt 9.9u)
meas tran el_f find v(E_L) at=9.9u
meas tran dv_f find dvv at=9.9u
meas tran vp_f find v(VPROC) at=9.9u
let err_el = abs(v(E_L) - el_f) * wwin
let err_dv = abs(dvv - dv_f) * wwin
let err_vp = abs(v(VPROC) - vp_f) * wwin
meas tran t_el when err_el=0.2m cross=last
meas tran t_dv when err_dv=10u cross=last
meas tran t_vp when err_vp=1m cross=last
let wake_el_us = (t_el - 3u)*1e6
let wake_dv_us = (t_dv - 3u)*1e6
let wake_vp_us = (t_vp - 3u)*1e6
let wake_us = max(max(wake_el_us, wake_dv_us), wake_vp_us)
print wake_el_us wake_dv_us wake_vp_us wake_us
* DAC kicks at 10, 12 and 14 us (bottom plate lands 3 ns after the edge): error of
* E_H - E_L and of E_L 400 ns after landing, against the value 1.9 us after the
* edge, and the settling time to 10 uV and 0.2 mV (last crossing in the window)
let kwin = (time gt 10u) * (time lt 11.9u)
meas tran k1_dvf find dvv at=11.9u
meas tran k1_elf find v(E_L) at=11.9u
meas tran k1_dv find dvv at=10.403u
meas tran k1_el find v(E_L) at=10.403u
let k1_edv = abs(dvv - k1_dvf) * kwin
let k1_eel = abs(v(E_L) - k1_elf) * kwin
meas tran k1_tdv when k1_edv=10u cross=last
meas tran k1_tel when k1_eel=0.2m cross=last
let k1_ts = max(k1_tdv, k1_tel) - 10u - 3n
let kwin = (time gt 12u) * (time lt 13.9u)
meas tran k2_dvf find dvv at=13.9u
meas tran k2_elf find v(E_L) at=13.9u
meas tran k2_dv find dvv at=12.403u
meas tran k2_el find v(E_L) at=12.403u
let k2_edv = abs(dvv - k2_dvf) * kwin
let k2_eel = abs(v(E_L) - k2_elf) * kwin
meas tran k2_tdv when k2_edv=10u cross=last
meas tran k2_tel when k2_eel=0.2m cross=last
let k2_ts = max(k2_tdv, k2_tel) - 12u - 3n
let kwin = (time gt 14u) * (time lt 15.9u)
meas tran k3_dvf find dvv at=15.9u
meas tran k3_elf find v(E_L) at=15.9u
meas tran k3_dv find dvv at=14.403u
meas tran k3_el find v(E_L) at=14.403u
let k3_edv = abs(dvv - k3_dvf) * kwin
let k3_eel = abs(v(E_L) - k3_elf) * kwin
meas tran k3_tdv when k3_edv=10u cross=last
meas tran k3_tel when k3_eel=0.2m cross=last
let k3_ts = max(k3_tdv, k3_tel) - 14u - 3n
let kdv_max = max(max(abs(k1_dv - k1_dvf), abs(k2_dv - k2_dvf)), abs(k3_dv - k3_dvf))*1e6
let kel_max = max(max(abs(k1_el - k1_elf), abs(k2_el - k2_elf)), abs(k3_el - k3_elf))*1e3
let kts_max = max(max(k1_ts, k2_ts), k3_ts)
let kick_dvbe_uv = kdv_max
let kick_el_mv = kel_max
let kick_settle_ns = kts_max*1e9
meas tran el1pk max v(E_L) from=10u to=10.4u
meas tran el1f find v(E_L) at=11.9u
meas tran el2pk min v(E_L) from=12u to=12.4u
meas tran el2f find v(E_L) at=13.9u
let kick1_el_step_mv = (el1pk - el1f)*1e3
let kick2_el_step_mv = (el2pk - el2f)*1e3
print kick_dvbe_uv kick_el_mv kick_settle_ns kick1_el_step_mv kick2_el_step_mv
* named figures last: a vector named e_l would shadow v(e_l) in the lines above
let e_l = op_el
let e_h = op_eh
let vproc = op_vp
print e_l e_h vproc
.endc
.end
