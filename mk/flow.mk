# gulsa_cal through the stock OpenROAD flow (flow/config.mk), working in build/flow; it prints the
# routing and antenna violations and the worst setup and hold slack at the slow and the fast corner
flow:
	flow/run.sh
