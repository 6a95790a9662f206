# Misses: binding figures not yet met

Written by `make misses` from the last full run; CI measures again and fails
when this list differs from what it measured (a new miss, or a listed row that
now passes). No release is cut while a row stands here.

| block | view | corner | row | measured | limit | brief |
|---|---|---|---|---|---|---|
| lna_c | extracted | ff_cold | s21_db | 0.7381 | 9 | 15 |
| lna_c | extracted | ss_hot | nf_db | 10.31 | 7.5 | 4 |
| lna_c | extracted | ss_hot | s21_db | -3.792 | 9 | 15 |
| lna_c | extracted | tt | nf_db | 7.901 | 7.5 | 4 |
| lna_c | extracted | tt | s21_db | -1.256 | 9 | 15 |
| lna_c | schematic | ff_cold | s21_db | 1.365 | 9 | 15 |
| lna_c | schematic | ss_hot | nf_db | 10.03 | 7.5 | 4 |
| lna_c | schematic | ss_hot | s21_db | -3.372 | 9 | 15 |
| lna_c | schematic | tt | nf_db | 7.54 | 7.5 | 4 |
| lna_c | schematic | tt | s21_db | -0.7208 | 9 | 15 |
