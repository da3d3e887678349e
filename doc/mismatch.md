# Mismatch runs of the block benches

Written from the runs named below (not generated): the figures are read from
each sample's log and summarised (mean, standard deviation, least and greatest
with the sample that gave them). Every run is a schematic simulation of the
block (no layout is involved in these benches), with the kit's fixed-seed local
mismatch, one sample a seed: `signoff sim signoff/melsense.toml BENCH --corner C
--samples N -j 1`. The run folders are kept in `build/crossings/mismatch/BENCH_C/`
(`spec/BENCH/C_sample_K/run.log` for sample K), with signoff's summary in
`build/crossings/mismatch/BENCH_C.log`.

| bench | corner | samples | wall time, one thread | blocks simulated (netlist hash, SHA-256, first ten digits) |
|---|---|---|---|---|
| comparator_offset | ss_cold | 20 | 6.2 min | preamp fbebb1f27a, strongarm 62a2b5163c |
| comparator_offset | ff_hot | 20 | 5.0 min | preamp fbebb1f27a, strongarm 62a2b5163c |
| switch_ron | ss_cold | 8 | 16.3 min | cdac_switches 47fa207b7f |
| release | tt | 10 | 6.0 min | cdac_switches 9e141192b8 |
| release | ss_cold | 10 | 6.0 min | cdac_switches 9e141192b8 |
| release | ff_hot | 10 | 6.0 min | cdac_switches 9e141192b8 |

The comparator runs share their netlists with the crossings run (Crossings,
Netlist versions). The switch_ron runs were made on the earlier cdac_switches
47fa207b7f, whose plate-control delay pairs ran on VDDA; the present block
(9e141192b8) gives them their own PD-switched rail VD and changes nothing else
(failure note on the split-supply leak); switch_ron was not run again. The
release runs were made again on the present block, in
`build/crossings/mismatch2/release_C/`.

## Comparator offset after auto-zero (design review R3)

Trip point of preamp and StrongARM after auto-zero, slow ramps up and down;
`offset_uv` is the mean of the two trip points. Targets: each sample within
50 µV (design review R3) and σ at most 30 µV (Budgets: comparator offset after
auto-zero); one code at TP is 80–87 µV (Principle).

| figure | target | corner | mean | σ | least (sample) | greatest (sample) | status |
|---|---|---|---|---|---|---|---|
| offset_uv | each within ±50 µV, σ ≤ 30 µV | ss_cold | −1.5 µV | 10.0 µV | −20.7 (13) | +17.5 (16) | met |
| offset_uv | the same | ff_hot | −5.1 µV | 15.8 µV | −40.0 (13) | +19.6 (7) | met; worst at 80 % of 50 µV |
| hyst_uv (up − down) | printed | ss_cold | −0.5 µV | 2.2 µV | −1.2 (15) | +8.7 (7) | — |
| hyst_uv | printed | ff_hot | −0.1 µV | 3.0 µV | −1.2 (15) | +8.6 (19) | — |
| dec35_ok (decisions 35 µV beyond the trip point right) | 1 in every sample | both | 1 | 0 | 1 | 1 | met |
| t_dec35_ns | ≤ 417 ns (half a clock) | ss_cold | 3.05 ns | 0.10 | 2.89 (20) | 3.31 (11) | met |
| t_dec35_ns | the same | ff_hot | 0.80 ns | 0.01 | 0.78 (1) | 0.84 (6) | met |
| t_dec_trip_ns (input within 5 µV of the trip point) | ≤ 417 ns | ss_cold | 4.98 ns | 0.91 | 3.62 (7) | 7.32 (17) | met |
| t_dec_trip_ns | the same | ff_hot | 1.14 ns | 0.15 | 0.93 (19) | 1.49 (20) | met |

Sample 13 is the worst at both corners (the same seed draws the same device
mismatch); at ff_hot its −40 µV is about half a code. The spread at ff_hot is
1.6 times that at ss_cold.

## Switch on-resistance, MSB settling and leakage (design review R1)

At ss_cold (ss, −20 °C, 1.62 V), where R1 found a standard-Vt gate off. Targets:
MSB switch at most 4 kΩ at a 0.9 V node (Budgets: TG on-resistance) and MSB
settling (35 mV into 8.6 pF, to 17 µV) within 400 ns (design review R1, Budgets:
DAC settling per trial).

| figure | target | mean | σ | least (sample) | greatest (sample) | status |
|---|---|---|---|---|---|---|
| ron_msb_0p9_kohm (BH9 on E_H, 0.9 V) | ≤ 4 kΩ | 1.35 kΩ | 0.035 | 1.30 (2) | 1.40 (6) | met |
| ron_msb_max_kohm (BH9, 0.5–1.0 V) | ≤ 4 kΩ | 1.58 kΩ | 0.055 | 1.48 (2) | 1.65 (5) | met |
| settle_msb_ns | ≤ 400 ns | 190.1 ns | 2.8 | 185.9 (6) | 194.3 (1) | met |
| ron_bv9_el_max_kohm (BV9 on E_L, 0.55–0.85 V) | printed (hand value 23 kΩ at 0.82 V, τ ≈ 14 ns) | 25.6 kΩ | 2.6 | 22.3 (2) | 30.5 (8) | — |
| ron_bv8_vproc_max_kohm (BV8 on VPROC, 0.45–0.8 V) | printed | 67.3 kΩ | 30.3 | 30.4 (5) | 107.2 (3) | — |
| ron_bhmin_900_kohm (BH0, minimum cell, 0.9 V) | printed | 45.1 kΩ | 5.7 | 39.4 (1) | 55.1 (2) | — |
| el_leak_na (E_L into the block, sample and trial states) | printed (row el_leakage, 10 nA, is set at ff_hot) | 0.027 nA | < 0.001 | 0.027 | 0.027 | — |
| vproc_leak_na | printed | 0.0022 nA | 0.0004 | 0.0016 (6) | 0.0028 (3) | — |
| rst_leak_pa (TP reset at 50 mV less TN's at 0 V) | printed | 0.051 pA | < 0.001 | 0.051 | 0.051 | — |

The BV8 path on VPROC spreads widely (σ 45 % of its mean): between 0.45 and
0.8 V its pfet_01v8_lvt works near its threshold at 1.62 V and −20 °C, so the
draw of its threshold sets the resistance. Its worst 107 kΩ on 16 units
(≈ 0.27 pF at cap high) is a time constant of about 30 ns, against the whole
sampling clock (833 ns) in which that path is used; VPROC sits at 1.03 V at
ss_cold (Crossings, frontend_dc), above the swept range.

## Release order (design review R6)

The rows `release_rst_az` (≥ 1 ns) and `release_az_plate` (≥ 3 ns) of the
project's configuration judge the nominal runs; here each of ten samples at the
three corners.

| figure | target | corner | mean | σ | least (sample) | greatest (sample) | status |
|---|---|---|---|---|---|---|---|
| gap_rst_az_ns | ≥ 1 ns | tt | 2.660 | 0.014 | 2.643 (6) | 2.680 (10) | met |
| | | ss_cold | 3.139 | 0.019 | 3.116 (6) | 3.171 (10) | met |
| | | ff_hot | 2.550 | 0.012 | 2.537 (5) | 2.567 (3) | met |
| gap_az_plate_ns | ≥ 3 ns | tt | 5.632 | 0.069 | 5.545 (4) | 5.732 (8) | met |
| | | ss_cold | 6.261 | 0.120 | 6.091 (4) | 6.430 (9) | met |
| | | ff_hot | 5.567 | 0.051 | 5.494 (4) | 5.643 (8) | met |
| bbm_ns (BH9: old path off to new path conducting) | ≥ 0 | tt | 0.440 | 0.013 | 0.417 (4) | 0.460 (3) | met |
| | | ss_cold | 0.818 | 0.027 | 0.773 (4) | 0.851 (10) | met |
| | | ff_hot | 0.244 | 0.008 | 0.229 (4) | 0.259 (10) | met; least margin of the bench |
| bbm_bv_ns (BV9) | ≥ 0 | tt | 0.508 | 0.014 | 0.482 (7) | 0.531 (9) | met |
| | | ss_cold | 0.873 | 0.034 | 0.817 (4) | 0.928 (9) | met |
| | | ff_hot | 0.340 | 0.011 | 0.321 (4) | 0.354 (1) | met |
| rail_wake_ns | ≤ 1667 ns (two clocks) | tt / ss_cold / ff_hot | 1.97 / 1.97 / 2.87 | ≤ 0.02 | 1.93 (ss_cold, 3) | 2.89 (ff_hot, 8) | met |
| ivdda_pd_na (the block in PD) | ≤ 100 nA (driver-rail budget) | tt / ss_cold / ff_hot | 0.63 / 0.47 / 3.58 | ≤ 0.07 | 0.472 (ss_cold, 9) | 3.74 (ff_hot, 3) | met |

The gaps move by less than 0.25 ns over the samples: both delay pairs are
long-L devices and track. The break-before-make of BH9 at ff_hot (least
0.23 ns) is the smallest margin in this bench.

## Not run

- comparator_offset at tt with mismatch (not in these runs; an earlier 20-seed
  run at tt stands in the project's design review table, R3), and at the
  crossing corners.
- switch_ron at ss, 27 °C, 1.62 V (design review R1 names it beside −20 °C), and
  at tt and ff_hot, with mismatch.
- release with mismatch at the crossing corners, and the gaps of the lower bits
  (the bench reads bits 9 only).
- The whole-circuit row conversion_mismatch is the sign-off's own (five samples
  at tt) and was not run here.
