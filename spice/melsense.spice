* melsense: top level of the temperature and process monitor (hand-written).
* Decks .include this file; the leaf blocks' subcircuits come from their own
* files (signoff supplies them from the configuration's cell list).
*
* melsense wires every block's analog supply to VDDA. melsense_core is the same
* circuit with each block's supply on its own port (VFE front end, VSW switch
* drivers, VPA preamp, VSA latch), so that a bench can measure each block's
* current; it holds the whole netlist, and melsense only joins the ports.
.subckt melsense VDDA VDDD VSS IBIAS CLK PD MODE FINE DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DMODE DSUM0 DSUM1 DSUM2 DSUM3 DSUM4 DSUM5 DSUM6 DSUM7 DSUM8 DSUM9 DSUM10 DSUM11 DSUM12 DSUM13 DSUM14 DSVALID
Xcore VDDA VDDA VDDA VDDA VDDD VSS IBIAS CLK PD MODE FINE DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DMODE DSUM0 DSUM1 DSUM2 DSUM3 DSUM4 DSUM5 DSUM6 DSUM7 DSUM8 DSUM9 DSUM10 DSUM11 DSUM12 DSUM13 DSUM14 DSVALID melsense_core
.ends melsense

.subckt melsense_core VFE VSW VPA VSA VDDD VSS IBIAS CLK PD MODE FINE DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DMODE DSUM0 DSUM1 DSUM2 DSUM3 DSUM4 DSUM5 DSUM6 DSUM7 DSUM8 DSUM9 DSUM10 DSUM11 DSUM12 DSUM13 DSUM14 DSVALID
Xfe VFE VDDD VSS IBIAS PD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 E_L E_H VPROC IBP frontend
Xsw VSW VSS PD E_L E_H VPROC SAMP H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 VL0 VL1 VL2 VL3 VL4 VL5 VL6 VL7 VL8 VL9 VP4 VP5 VP6 VP7 VP8 VP9 AZ BH0 BH1 BH2 BH3 BH4 BH5 BH6 BH7 BH8 BH9 BV0 BV1 BV2 BV3 BV4 BV5 BV6 BV7 BV8 BV9 TP TN S cdac_switches
Xarr TP TN S BH0 BH1 BH2 BH3 BH4 BH5 BH6 BH7 BH8 BH9 BV0 BV1 BV2 BV3 BV4 BV5 BV6 BV7 BV8 BV9 VSS cdac_array
Xpre VPA VSS PD IBP TP TN AZ CP CN preamp
Xsa VSA VSS CLKC CP CN CMP CMPB strongarm
Xlog VDDD VSS CLK PD MODE FINE CMP SAMP CLKC H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 VL0 VL1 VL2 VL3 VL4 VL5 VL6 VL7 VL8 VL9 VP4 VP5 VP6 VP7 VP8 VP9 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DMODE DSUM0 DSUM1 DSUM2 DSUM3 DSUM4 DSUM5 DSUM6 DSUM7 DSUM8 DSUM9 DSUM10 DSUM11 DSUM12 DSUM13 DSUM14 DSVALID sar_logic
* Wire loads outside the drawn array (estimates: plain capacitors to VSS for
* routing not drawn yet). The array's own wiring (S, and TP's and TN's share
* inside the array) comes from its extraction.
* TP, TN: ~150 um of met4 from the array's edge to the preamp, shielded
CwTP TP VSS 25f
CwTN TN VSS 25f
* E_L, E_H: ~300 um of met3 from the front end across the switch row
CwEL E_L VSS 45f
CwEH E_H VSS 45f
* VPROC: ~200 um of met3
CwVP VPROC VSS 30f
* AZ, CLKC, the comparator outputs, SAMP and the bit controls: ~100 um of met2 each
CwAZ AZ VSS 15f
CwCK CLKC VSS 15f
CwCM CMP VSS 15f
CwCB CMPB VSS 15f
CwSA SAMP VSS 15f
CwH0 H0 VSS 15f
CwH1 H1 VSS 15f
CwH2 H2 VSS 15f
CwH3 H3 VSS 15f
CwH4 H4 VSS 15f
CwH5 H5 VSS 15f
CwH6 H6 VSS 15f
CwH7 H7 VSS 15f
CwH8 H8 VSS 15f
CwH9 H9 VSS 15f
CwVL0 VL0 VSS 15f
CwVL1 VL1 VSS 15f
CwVL2 VL2 VSS 15f
CwVL3 VL3 VSS 15f
CwVL4 VL4 VSS 15f
CwVL5 VL5 VSS 15f
CwVL6 VL6 VSS 15f
CwVL7 VL7 VSS 15f
CwVL8 VL8 VSS 15f
CwVL9 VL9 VSS 15f
CwVP4 VP4 VSS 15f
CwVP5 VP5 VSS 15f
CwVP6 VP6 VSS 15f
CwVP7 VP7 VSS 15f
CwVP8 VP8 VSS 15f
CwVP9 VP9 VSS 15f
* SEL: ~150 um of met2 each from the logic to the front end's level shifters
CwSEL0 SEL0 VSS 20f
CwSEL1 SEL1 VSS 20f
CwSEL2 SEL2 VSS 20f
CwSEL3 SEL3 VSS 20f
CwSEL4 SEL4 VSS 20f
CwSEL5 SEL5 VSS 20f
.ends melsense_core
