# Flow report cases

These reports come from the SAR's own flow (`make flow`), cut short for the tests.

| file | made by |
|---|---|
| `corner_slow.rpt`, `corner_fast.rpt` | the first 12 lines of `build/flow/reports/ihp-sg13g2/sar/base/7_corner_*.rpt` |
| `route_metrics.json` | `build/flow/logs/ihp-sg13g2/sar/base/5_2_route.json`, whole |
| `route_drc_three.rpt` | the first three violations (9 lines) of the DRC report that `openroad -exit -no_init -threads 1 tests/cases/flow/route_early.tcl` writes to `build/flow/route_early_drc.rpt` |

The tests change the slack and violation figures in memory, so one clean run covers every case.
