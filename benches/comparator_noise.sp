comparator noise: input-referred noise of the preamp, an estimate from .noise
* An ESTIMATE from .noise (ngspice has no periodic noise analysis and its
* devices are silent in transient), as the specification asks.
* The preamp (two stages, each with output offset storage) with AZ off (the
* state in which the trials are decided), inputs at 0 V through the reset
* switch's ~2 kOhm with 15 pF each (the DAC's top plates), outputs on the
* second storage capacitors loaded by the StrongARM in precharge (CLKC low:
* the state while the preamp settles before a strobe).
*
* Figure: noise_uvrms = the rms output noise integrated 10 kHz - 1 GHz,
* divided by the differential gain at 10 kHz. The latch samples the preamp's
* output, so its whole output noise counts (the equivalent noise bandwidth
* of the two stages' poles); 1 GHz is far past them. The lower end: output
* offset storage takes a new zero once each conversion (10 us), which
* removes noise slower than ~1/(2 pi 10 us) = 16 kHz; 10 kHz is on the safe
* side of that. Not included: the latch's own noise (divided by the preamp
* gain) and the noise that the storage samples once at AZ release, a random
* offset of about the same size that stays constant through one conversion.
* Also printed: f3db_mhz, the -3 dB frequency of v(OUTP,OUTN)/v(VIP) (.ac),
* and noise_gain_db, the gain at 10 kHz.
* Within the plan's 35 uV at tt: 33.4 uV (31.7 ss_cold, 38.2 ff_hot; this
* bench, schematic, no mismatch), with the preamp at 27.8 uA. Before the
* preamp's budget rework: 42.9 / 40.3 / 49.4 uV at 46 uA (see the note on
* the preamp's budgets).

VDDA vdda 0 {vdd}
VSS vss 0 0
VPD pd 0 0
* the front end's 2.5 uA sink on IBP
IBP ibp 0 2.5u
VAZ az 0 0
VCK clkc 0 0

* the input of the analysis: a differential drive on INP alone (INN's side
* is the same impedance to 0 V), so gain = v(outp,outn)/v(vip)
VIP vip 0 DC 0 AC 1
RIP vip inp 2k
RIN inn 0 2k
CIP inp 0 15p
CIN inn 0 15p

XPRE vdda vss pd ibp inp inn az outp outn preamp
* The storage capacitors' top plates float with AZ off; in a conversion they
* hold what AZ left there (G2P/G2N at TAIL1, OUTP/OUTN at VR). An operating
* point has no such memory: the off switches' leakage against their
* junctions' sets them, and at ss, -20 C it put stage 2 in triode (gain
* 34 dB against 50 in the transient, comparator ss_cold). Each is tied to
* its AZ level through 1 TOhm here: the DC level of the conversion, while
* above 10 kHz the resistor is open (corner 1/(2 pi 1T 0.3p) ~ 0.5 Hz) and
* its noise is out of the band.
RHG2P xpre.g2p xpre.tail1 1T
RHG2N xpre.g2n xpre.tail1 1T
RHOP outp xpre.vr 1T
RHON outn xpre.vr 1T
XSA vdda vss clkc outp outn q qb strongarm
* Q/QB each drive an inverter (an hd flop input), on their own supply (VDDD's)
VQL vddq 0 {vdd}
XLQn ql q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLQp ql q vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLBn qbl qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBp qbl qb vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.control
* no KLU: it breaks .noise
noise v(outp,outn) VIP dec 20 10k 1g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let gain_db = 20*log10(gain)
setplot noise2
* onoise_total is the integrated rms output noise, in V
let noise_out_uvrms = 1e6*onoise_total
let noise_uvrms = noise_out_uvrms/noise1.gain
let gain_db = noise1.gain_db
echo "estimate from .noise, input-referred, 10 kHz - 1 GHz:"
echo "noise_uvrms = $&noise_uvrms"
echo "noise_gain_db = $&gain_db"
echo "noise_out_uvrms = $&noise_out_uvrms"
ac dec 20 1k 1g
let g = db(v(outp)-v(outn))
meas ac gain_ac_db find g at=10k
let g3 = gain_ac_db - 3
meas ac f3db when g=g3 fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
.endc

.end
