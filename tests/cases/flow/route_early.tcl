# Detailed routing stopped early

# Stop after the first iteration, so the DRC report still lists violations.
read_db build/flow/results/ihp-sg13g2/sar/base/5_1_grt.odb
detailed_route -output_drc build/flow/route_early_drc.rpt -droute_end_iter 1 -verbose 0
