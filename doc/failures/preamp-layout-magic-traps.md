# preamp layout: DRC and LVS traps of the first drawing (Magic batch script)

Each met while writing layout/preamp.tcl, with Magic's own DRC (`drc check`
after sourcing the script) and `signoff extract`, before the first
`signoff run`.

- **A proc named like a Magic command.** A helper `snap` (round to the
  grid) replaced Magic's `snap`, which the kit's device generator calls:
  gencell stopped with `wrong # args: should be "snap v"` and placed
  nothing, and DRC then reported a clean empty cell. Likewise a helper
  `port` recursed into itself. Fix: helpers named `sn` and `pin`.
- **Shared guard rings.** Devices placed so that their generator rings
  coincide (abutted rows) gave mcon.2 and met1.2 errors (each ring's
  contacts laid out from its own ends) and Magic's "This layer can't abut
  or partially overlap between subcells". Fix: rings 0.6 um apart centre to
  centre (taps 0.43 um apart, difftap.3 0.27 um), every device with its own.
- **An n-tap ring on a p-tap ring.** Row B1 (PMOS) was first placed with its
  top ring on row Q3's (NMOS) bottom ring: "Can't overlap those layers".
  Fix: B1 lowered so that the nwell keeps 1.2 um from Q3's ring.
- **Gate bars of two heights.** The generator's gate-contact met1 bar sits
  0.205-0.435 um past the diffusion on a pfet and 0.16-0.39 um on an nfet;
  a joining bar drawn at 0.21-0.39 for both left a 0.005 um slot beside a
  diode's jumper (met1.2). Fix: the joining bar takes the device's own
  heights.
- **Gate via off the bus.** On a 4-finger device the gate via sits on the
  middle finger, 0.645 um right of the device's centre; the INP/INN and
  IBP buses were drawn to the centres and missed the last device's via:
  LVS found 3 input-pair devices with floating gates. Fix: buses run 1 um
  past the last centre.
- **Crossings in one layer.** The inverters' VSS line (met2) crossed PDB's
  met2 connector, and the CE caps' VSS track (met2) ran along Q2's E2P bus
  at the same height: PDB and E2P shorted to VSS (LVS: VSS with pfet gates,
  cap_mim 5 against 6). Fix: the VSS line starts right of the connector;
  the CE bottoms reach VSS by via4 to the met5 plate.
- **met4 corners.** An L of two met4 strips drawn end to centre left a
  0.2 um wide stub (met4.1). Fix: strips run half their width past both
  ends.
- **via pads.** A via painted alone in Magic carries no metal; each via
  proc paints its metals with the one-direction extension the rules ask
  (via.5a, met2.5, via2.4a, via3.5) and a 0.5 um met3 pad on a via stack
  (met3.6 area).
