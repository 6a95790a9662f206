# Misses: what the specification asks for that is not built or not met

Written by `make misses` (python -m heron misses) from the last full run: every
binding figure measured and not met, with its value, against the specification's
figure; every deliverable of spec/deliverables.toml not built yet, with the output
that will show it. A row is "out of reach" only where the block's record
(spec/attempts/<block key>/record.toml) holds the analysis and three design
attempts, re-simulated by CI, and names their best figure. CI measures again and
fails when this list is out of date either way, or when a listed figure is worse
than the value recorded here by more than 0.05 dB for dB rows, 1 % of the value for the others.
No release is cut while a row stands under "First release" in any state but
"out of reach".

## First release

2 binding figure(s) not met, 28 out of reach (recorded), 60 item(s) not built.

| block | view | corner | item | state | value | limit | specification |
|---|---|---|---|---|---|---|---|
| lna_c | extracted | ss-rwcs-cbcs-85C-1.14V | s11_db | miss | -9.17881 | <= -10 | -10 |
| lna_c | extracted | ss-rwcs-cwcs-m40C-1.14V | s11_db | miss | -9.67736 | <= -10 | -10 |
| lna_c | extracted | ff-rbcs-cbcs-85C-1.26V | nf_db | out of reach | 8.26005 | <= 4 | 4 |
| lna_c | extracted | ff-rbcs-cbcs-85C-1.26V | s21_db | out of reach | -0.733379 | >= 15 | 15 |
| lna_c | extracted | ff-rbcs-cbcs-m40C-1.26V | nf_db | out of reach | 6.21811 | <= 4 | 4 |
| lna_c | extracted | ff-rbcs-cbcs-m40C-1.26V | s21_db | out of reach | 0.114198 | >= 15 | 15 |
| lna_c | extracted | ff-rwcs-cwcs-m40C-1.26V | nf_db | out of reach | 5.78659 | <= 4 | 4 |
| lna_c | extracted | ff-rwcs-cwcs-m40C-1.26V | s21_db | out of reach | 0.840547 | >= 15 | 15 |
| lna_c | extracted | ss-rbcs-cbcs-85C-1.14V | nf_db | out of reach | 10.393 | <= 4 | 4 |
| lna_c | extracted | ss-rbcs-cbcs-85C-1.14V | s21_db | out of reach | -3.90558 | >= 15 | 15 |
| lna_c | extracted | ss-rwcs-cbcs-85C-1.14V | nf_db | out of reach | 9.72339 | <= 4 | 4 |
| lna_c | extracted | ss-rwcs-cbcs-85C-1.14V | s21_db | out of reach | -3.08272 | >= 15 | 15 |
| lna_c | extracted | ss-rwcs-cwcs-m40C-1.14V | nf_db | out of reach | 7.4604 | <= 4 | 4 |
| lna_c | extracted | ss-rwcs-cwcs-m40C-1.14V | s21_db | out of reach | -2.09996 | >= 15 | 15 |
| lna_c | extracted | tt-rtyp-ctyp-27C-1.2V | nf_db | out of reach | 7.90184 | <= 4 | 4 |
| lna_c | extracted | tt-rtyp-ctyp-27C-1.2V | s21_db | out of reach | -1.25704 | >= 15 | 15 |
| lna_c | schematic | ff-rbcs-cbcs-85C-1.26V | nf_db | out of reach | 7.88885 | <= 4 | 4 |
| lna_c | schematic | ff-rbcs-cbcs-85C-1.26V | s21_db | out of reach | -0.211641 | >= 15 | 15 |
| lna_c | schematic | ff-rbcs-cbcs-m40C-1.26V | nf_db | out of reach | 5.86894 | <= 4 | 4 |
| lna_c | schematic | ff-rbcs-cbcs-m40C-1.26V | s21_db | out of reach | 0.648009 | >= 15 | 15 |
| lna_c | schematic | ff-rwcs-cwcs-m40C-1.26V | nf_db | out of reach | 5.41233 | <= 4 | 4 |
| lna_c | schematic | ff-rwcs-cwcs-m40C-1.26V | s21_db | out of reach | 1.44308 | >= 15 | 15 |
| lna_c | schematic | ss-rbcs-cbcs-85C-1.14V | nf_db | out of reach | 10.1042 | <= 4 | 4 |
| lna_c | schematic | ss-rbcs-cbcs-85C-1.14V | s21_db | out of reach | -3.45594 | >= 15 | 15 |
| lna_c | schematic | ss-rwcs-cbcs-85C-1.14V | nf_db | out of reach | 9.3818 | <= 4 | 4 |
| lna_c | schematic | ss-rwcs-cbcs-85C-1.14V | s21_db | out of reach | -2.53173 | >= 15 | 15 |
| lna_c | schematic | ss-rwcs-cwcs-m40C-1.14V | nf_db | out of reach | 7.12824 | <= 4 | 4 |
| lna_c | schematic | ss-rwcs-cwcs-m40C-1.14V | s21_db | out of reach | -1.55841 | >= 15 | 15 |
| lna_c | schematic | tt-rtyp-ctyp-27C-1.2V | nf_db | out of reach | 7.53994 | <= 4 | 4 |
| lna_c | schematic | tt-rtyp-ctyp-27C-1.2V | s21_db | out of reach | -0.721341 | >= 15 | 15 |
| - | - | - | comparison table | not built | `build/comparison.md` | - | - |
| lna_a | - | - | DRC | not built | `build/a/drc.json` | - | - |
| lna_a | - | - | LEF | not built | `build/a/lna_a.lef` | - | - |
| lna_a | - | - | LVS | not built | `build/a/lvs.json` | - | - |
| lna_a | - | - | Verilog-A model | not built | `build/a/lna_a.va` | - | - |
| lna_a | - | - | corner box search | not built | `build/a/box.json` | - | - |
| lna_a | - | - | datasheet | not built | `build/a/datasheet.md` | - | - |
| lna_a | - | - | fault: en_open | not built | `build/a/faults.json` | - | - |
| lna_a | - | - | fault: l2_short | not built | `build/a/faults.json` | - | - |
| lna_a | - | - | fault: m1_spacing | not built | `build/a/faults.json` | - | - |
| lna_a | - | - | fault: rf_third | not built | `build/a/faults.json` | - | - |
| lna_a | extracted | - | IIP3 two-tone bench | not built | `build/a/figures.json` | - | - |
| lna_a | extracted | - | Monte Carlo 20-60 runs | not built | `build/a/mc.json` | - | - |
| lna_a | extracted | - | post-layout re-simulation | not built | `build/a/figures.json` | - | - |
| lna_a | extracted | worst cells | delta_max | not built | `build/a/figures.json` | < 1 | 1 |
| lna_a | extracted | worst cells | k_min | not built | `build/a/figures.json` | > 1 | 1 |
| lna_a | extracted | worst cells | nf_db | not built | `build/a/figures.json` | <= 4 | 4 |
| lna_a | extracted | worst cells | pdc_mw | not built | `build/a/figures.json` | <= 6 | 6 |
| lna_a | extracted | worst cells | s11_db | not built | `build/a/figures.json` | <= -10 | -10 |
| lna_a | extracted | worst cells | s21_db | not built | `build/a/figures.json` | >= 15 | 15 |
| lna_a | extracted | worst cells | wakeup_ns | not built | `build/a/figures.json` | <= 100 | 100 |
| lna_a | schematic | - | IIP3 two-tone bench | not built | `build/a/figures.json` | - | - |
| lna_a | schematic | - | Monte Carlo 20-60 runs | not built | `build/a/mc.json` | - | - |
| lna_a | schematic | worst cells | delta_max | not built | `build/a/figures.json` | < 1 | 1 |
| lna_a | schematic | worst cells | k_min | not built | `build/a/figures.json` | > 1 | 1 |
| lna_a | schematic | worst cells | nf_db | not built | `build/a/figures.json` | <= 4 | 4 |
| lna_a | schematic | worst cells | pdc_mw | not built | `build/a/figures.json` | <= 6 | 6 |
| lna_a | schematic | worst cells | s11_db | not built | `build/a/figures.json` | <= -10 | -10 |
| lna_a | schematic | worst cells | s21_db | not built | `build/a/figures.json` | >= 15 | 15 |
| lna_a | schematic | worst cells | wakeup_ns | not built | `build/a/figures.json` | <= 100 | 100 |
| lna_b | - | - | DRC | not built | `build/b/drc.json` | - | - |
| lna_b | - | - | LEF | not built | `build/b/lna_b.lef` | - | - |
| lna_b | - | - | LVS | not built | `build/b/lvs.json` | - | - |
| lna_b | - | - | Verilog-A model | not built | `build/b/lna_b.va` | - | - |
| lna_b | - | - | corner box search | not built | `build/b/box.json` | - | - |
| lna_b | - | - | datasheet | not built | `build/b/datasheet.md` | - | - |
| lna_b | - | - | fault: en_open | not built | `build/b/faults.json` | - | - |
| lna_b | - | - | fault: m1_spacing | not built | `build/b/faults.json` | - | - |
| lna_b | extracted | - | IIP3 two-tone bench | not built | `build/b/figures.json` | - | - |
| lna_b | extracted | - | Monte Carlo 20-60 runs | not built | `build/b/mc.json` | - | - |
| lna_b | extracted | - | post-layout re-simulation | not built | `build/b/figures.json` | - | - |
| lna_b | extracted | worst cells | delta_max | not built | `build/b/figures.json` | < 1 | 1 |
| lna_b | extracted | worst cells | k_min | not built | `build/b/figures.json` | > 1 | 1 |
| lna_b | extracted | worst cells | nf_db | not built | `build/b/figures.json` | <= 4 | 4 |
| lna_b | extracted | worst cells | pdc_mw | not built | `build/b/figures.json` | <= 6 | 6 |
| lna_b | extracted | worst cells | s11_db | not built | `build/b/figures.json` | <= -10 | -10 |
| lna_b | extracted | worst cells | s21_db | not built | `build/b/figures.json` | >= 15 | 15 |
| lna_b | extracted | worst cells | wakeup_ns | not built | `build/b/figures.json` | <= 100 | 100 |
| lna_b | schematic | - | IIP3 two-tone bench | not built | `build/b/figures.json` | - | - |
| lna_b | schematic | - | Monte Carlo 20-60 runs | not built | `build/b/mc.json` | - | - |
| lna_b | schematic | worst cells | delta_max | not built | `build/b/figures.json` | < 1 | 1 |
| lna_b | schematic | worst cells | k_min | not built | `build/b/figures.json` | > 1 | 1 |
| lna_b | schematic | worst cells | nf_db | not built | `build/b/figures.json` | <= 4 | 4 |
| lna_b | schematic | worst cells | pdc_mw | not built | `build/b/figures.json` | <= 6 | 6 |
| lna_b | schematic | worst cells | s11_db | not built | `build/b/figures.json` | <= -10 | -10 |
| lna_b | schematic | worst cells | s21_db | not built | `build/b/figures.json` | >= 15 | 15 |
| lna_b | schematic | worst cells | wakeup_ns | not built | `build/b/figures.json` | <= 100 | 100 |
| lna_c | - | - | LEF | not built | `build/c/lna_c.lef` | - | - |
| lna_c | - | - | Verilog-A model | not built | `build/c/lna_c.va` | - | - |
| lna_c | - | - | datasheet | not built | `build/c/datasheet.md` | - | - |

Out of reach, by record (the best figure of the attempts, each at its worst cell of the box):

- lna_c s21_db: best 7.94 dB (attempt gain, its worst cell of the box) against the specification's 15 dB; 5 attempts within pdc_mw, analysis in `spec/attempts/c/record.toml`
- lna_c nf_db: best 6.61 dB (attempt matched_nf, its worst cell of the box, with s11_db, k_min, delta_max held at every cell) against the specification's 4 dB; 5 attempts within pdc_mw, analysis in `spec/attempts/c/record.toml`

## Next release (printed; the first release does not wait for it)

0 binding figure(s) not met, 0 out of reach (recorded), 2 item(s) not built.

| block | view | corner | item | state | value | limit | specification |
|---|---|---|---|---|---|---|---|
| ota_tia | - | - | CMFB start-up: resistive vs switched-capacitor | not built | `build/ota/cmfb_startup.md` | - | - |
| ota_tia | - | - | OTA TIA | not built | `build/ota/figures.json` | - | - |
