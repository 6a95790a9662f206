# The corner box, searched whole

Written by `make box` (python -m heron boxreport) from every block's build/<key>/box_full.json. CI
searches the box's 81 vertices (spec [box] search = 'vertices': the typical cell and every cell with each coordinate at an extreme); this report searches all 405 cells once and shows where each block's worst cells lie, and sweeps the enable step over every cell to show that the wake-up proxy names the slowest cell. A row is at a vertex when its worst over the vertices equals its worst over the whole box (where cells tie, the first vertex is named). tests/test_box.py holds CI's search to the figures and cells below.

## lna_c

405 cells, sp and op on the schematic; the worst of each row over the whole box and over its 81 vertices:

| row | worst, whole box | its cell | worst, vertices | its cell | at a vertex |
|---|---|---|---|---|---|
| s21_db | -3.45594 | ss-rbcs-cbcs-85C-1.14V | -3.45594 | ss-rbcs-cbcs-85C-1.14V | yes |
| nf_db | 10.1042 | ss-rbcs-cbcs-85C-1.14V | 10.1042 | ss-rbcs-cbcs-85C-1.14V | yes |
| s11_db | -11.4547 | ss-rwcs-cbcs-85C-1.14V | -11.4547 | ss-rwcs-cbcs-85C-1.14V | yes |
| pdc_mw | 5.01689 | ff-rbcs-cbcs-85C-1.26V | 5.01689 | ff-rbcs-cbcs-85C-1.26V | yes |
| k_min | 1.37573 | ff-rwcs-cwcs-m40C-1.26V | 1.37573 | ff-rwcs-cwcs-m40C-1.26V | yes |
| delta_max | 0.912505 | ff-rbcs-cbcs-m40C-1.26V | 0.912505 | ff-rbcs-cbcs-m40C-1.26V | yes |
| s22_db | -16.1233 | ss-rwcs-cbcs-85C-1.14V | -16.1233 | ss-rwcs-cbcs-85C-1.14V | yes |
| s12_db | -9.7282 | ss-rbcs-cwcs-85C-1.14V | -9.7282 | ss-rbcs-cwcs-85C-1.14V | yes |
| ioff_ua | 0.309466 | ff-rwcs-cbcs-85C-1.26V | 0.309466 | ff-rwcs-cbcs-85C-1.26V | yes |

The enable step swept over all 405 cells: the slowest wake-up is 35.9171 ns at ss-rwcs-cwcs-m40C-1.14V (a vertex); the proxy (the slowest bias charge) names ss-rwcs-cwcs-m40C-1.14V, whose wake-up is 35.9171 ns: the proxy names the true worst cell. Rank correlation of proxy and wake-up over the box: 0.962. The five slowest cells:

| cell | wake-up (ns) | proxy (ns) | proxy's rank |
|---|---|---|---|
| ss-rwcs-cwcs-m40C-1.14V | 35.9171 | 6.535 | 1 |
| ss-rwcs-cwcs-27C-1.14V | 35.3681 | 6.414 | 2 |
| fs-rwcs-cwcs-m40C-1.14V | 34.3208 | 6.02 | 5 |
| ss-rwcs-cwcs-85C-1.14V | 33.7549 | 5.89 | 8 |
| ss-rtyp-cwcs-m40C-1.14V | 33.7465 | 6.228 | 3 |

Attempt gain of the out-of-reach record, the same search:

| row | worst, whole box | its cell | worst, vertices | its cell | at a vertex |
|---|---|---|---|---|---|
| s21_db | 7.94133 | ss-rwcs-cbcs-85C-1.14V | 7.94133 | ss-rwcs-cbcs-85C-1.14V | yes |
| nf_db | 2.86264 | ss-rwcs-cbcs-85C-1.14V | 2.86264 | ss-rwcs-cbcs-85C-1.14V | yes |
| s11_db | -0.935386 | ss-rwcs-cwcs-85C-1.14V | -0.935386 | ss-rwcs-cwcs-85C-1.14V | yes |
| pdc_mw | 5.90116 | ff-rbcs-cbcs-85C-1.26V | 5.90116 | ff-rbcs-cbcs-85C-1.26V | yes |
| k_min | 0.112205 | ff-rwcs-cbcs-m40C-1.26V | 0.112205 | ff-rwcs-cbcs-m40C-1.26V | yes |
| delta_max | 0.69699 | ss-rwcs-cbcs-85C-1.14V | 0.69699 | ss-rwcs-cbcs-85C-1.14V | yes |
| s22_db | -3.23514 | ss-rwcs-cwcs-27C-1.14V | -3.24452 | ss-rwcs-cwcs-m40C-1.14V | NO |
| s12_db | -14.3196 | ss-rwcs-cwcs-m40C-1.14V | -14.3196 | ss-rwcs-cwcs-m40C-1.14V | yes |
| ioff_ua | 0.460213 | ff-rwcs-cbcs-85C-1.26V | 0.460213 | ff-rwcs-cbcs-85C-1.26V | yes |

Attempt nf of the out-of-reach record, the same search:

| row | worst, whole box | its cell | worst, vertices | its cell | at a vertex |
|---|---|---|---|---|---|
| s21_db | 7.2322 | ss-rwcs-cbcs-85C-1.14V | 7.2322 | ss-rwcs-cbcs-85C-1.14V | yes |
| nf_db | 2.82465 | ss-rwcs-cbcs-85C-1.14V | 2.82465 | ss-rwcs-cbcs-85C-1.14V | yes |
| s11_db | -1.1826 | ss-rwcs-cwcs-85C-1.14V | -1.1826 | ss-rwcs-cwcs-85C-1.14V | yes |
| pdc_mw | 5.87284 | ff-rbcs-cbcs-85C-1.26V | 5.87284 | ff-rbcs-cbcs-85C-1.26V | yes |
| k_min | 0.102213 | ff-rwcs-cbcs-m40C-1.26V | 0.102213 | ff-rwcs-cbcs-m40C-1.26V | yes |
| delta_max | 0.6867 | ss-rwcs-cbcs-85C-1.14V | 0.6867 | ss-rwcs-cbcs-85C-1.14V | yes |
| s22_db | -3.94998 | ss-rwcs-cwcs-m40C-1.14V | -3.94998 | ss-rwcs-cwcs-m40C-1.14V | yes |
| s12_db | -13.2519 | ss-rwcs-cwcs-85C-1.14V | -13.2519 | ss-rwcs-cwcs-85C-1.14V | yes |
| ioff_ua | 0.531067 | ff-rwcs-cbcs-85C-1.26V | 0.531067 | ff-rwcs-cbcs-85C-1.26V | yes |

Attempt balanced of the out-of-reach record, the same search:

| row | worst, whole box | its cell | worst, vertices | its cell | at a vertex |
|---|---|---|---|---|---|
| s21_db | 0.256915 | ss-rbcs-cbcs-85C-1.14V | 0.256915 | ss-rbcs-cbcs-85C-1.14V | yes |
| nf_db | 7.3977 | ss-rbcs-cbcs-85C-1.14V | 7.3977 | ss-rbcs-cbcs-85C-1.14V | yes |
| s11_db | -10.1502 | ss-rwcs-cbcs-85C-1.14V | -10.1502 | ss-rwcs-cbcs-85C-1.14V | yes |
| pdc_mw | 5.90544 | ff-rbcs-cbcs-85C-1.26V | 5.90544 | ff-rbcs-cbcs-85C-1.26V | yes |
| k_min | 1.00639 | ff-rwcs-cwcs-m40C-1.26V | 1.00639 | ff-rwcs-cwcs-m40C-1.26V | yes |
| delta_max | 0.906928 | ff-rbcs-cbcs-m40C-1.26V | 0.906928 | ff-rbcs-cbcs-m40C-1.26V | yes |
| s22_db | -14.7502 | ff-rbcs-cbcs-m40C-1.26V | -14.7502 | ff-rbcs-cbcs-m40C-1.26V | yes |
| s12_db | -11.0081 | ss-rbcs-cwcs-85C-1.14V | -11.0081 | ss-rbcs-cwcs-85C-1.14V | yes |
| ioff_ua | 0.300339 | ff-rwcs-cbcs-85C-1.26V | 0.300339 | ff-rwcs-cbcs-85C-1.26V | yes |

Attempt matched_nf of the out-of-reach record, the same search:

| row | worst, whole box | its cell | worst, vertices | its cell | at a vertex |
|---|---|---|---|---|---|
| s21_db | 1.63552 | ss-rbcs-cbcs-85C-1.14V | 1.63552 | ss-rbcs-cbcs-85C-1.14V | yes |
| nf_db | 6.60454 | ss-rbcs-cbcs-85C-1.14V | 6.60454 | ss-rbcs-cbcs-85C-1.14V | yes |
| s11_db | -10.1373 | ff-rwcs-cbcs-m40C-1.14V | -10.1373 | ff-rwcs-cbcs-m40C-1.14V | yes |
| pdc_mw | 5.90126 | ff-rbcs-cbcs-85C-1.26V | 5.90126 | ff-rbcs-cbcs-85C-1.26V | yes |
| k_min | 1.00338 | ff-rwcs-cwcs-m40C-1.26V | 1.00338 | ff-rwcs-cwcs-m40C-1.26V | yes |
| delta_max | 0.91243 | ff-rbcs-cbcs-m40C-1.26V | 0.91243 | ff-rbcs-cbcs-m40C-1.26V | yes |
| s22_db | -16.3669 | ff-rbcs-cbcs-85C-1.26V | -16.3669 | ff-rbcs-cbcs-85C-1.26V | yes |
| s12_db | -11.666 | ss-rbcs-cwcs-85C-1.14V | -11.666 | ss-rbcs-cwcs-85C-1.14V | yes |
| ioff_ua | 0.392695 | ff-rwcs-cbcs-85C-1.26V | 0.392695 | ff-rwcs-cbcs-85C-1.26V | yes |

Attempt matched_gain of the out-of-reach record, the same search:

| row | worst, whole box | its cell | worst, vertices | its cell | at a vertex |
|---|---|---|---|---|---|
| s21_db | 1.61986 | ss-rbcs-cbcs-85C-1.14V | 1.61986 | ss-rbcs-cbcs-85C-1.14V | yes |
| nf_db | 6.62591 | ss-rbcs-cbcs-85C-1.14V | 6.62591 | ss-rbcs-cbcs-85C-1.14V | yes |
| s11_db | -10.1593 | ff-rwcs-cbcs-m40C-1.14V | -10.1593 | ff-rwcs-cbcs-m40C-1.14V | yes |
| pdc_mw | 5.90964 | ff-rbcs-cbcs-85C-1.26V | 5.90964 | ff-rbcs-cbcs-85C-1.26V | yes |
| k_min | 1.00428 | ff-rwcs-cwcs-m40C-1.26V | 1.00428 | ff-rwcs-cwcs-m40C-1.26V | yes |
| delta_max | 0.902548 | ff-rbcs-cbcs-m40C-1.26V | 0.902548 | ff-rbcs-cbcs-m40C-1.26V | yes |
| s22_db | -16.7044 | ff-rbcs-cbcs-85C-1.26V | -16.7044 | ff-rbcs-cbcs-85C-1.26V | yes |
| s12_db | -11.6507 | ss-rbcs-cwcs-85C-1.14V | -11.6507 | ss-rbcs-cwcs-85C-1.14V | yes |
| ioff_ua | 0.392695 | ff-rwcs-cbcs-85C-1.26V | 0.392695 | ff-rwcs-cbcs-85C-1.26V | yes |
