# SAR place and route

.PHONY: flow

# Run the stock OpenROAD flow into build/flow on two cores, then time each corner alone
flow:
	NUM_CORES=2 flow/run.sh
