# longer sweeps and the resistor checks, kept out of make check and CI; each sweep writes its
# table under doc/. A subset runs with, for example,
#   make crossings SWEEP_ARGS="-corners tt,ss_rc_low -vdd 1.98 -temp 85"
# and -reuse with the same arguments writes the table again from the logs of the last run

SWEEP_ARGS ?=

.PHONY: resistor-checks crossings startup-temperatures slow-ramp calibration-tone mismatch-groups
resistor-checks:
	tclsh sweeps/resistor_checks.tcl

crossings: all
	tclsh sweeps/crossings.tcl $(SWEEP_ARGS)

startup-temperatures: all
	tclsh sweeps/startup_temperatures.tcl $(SWEEP_ARGS)

slow-ramp: all
	tclsh sweeps/slow_ramp.tcl $(SWEEP_ARGS)

# a calibration at code 1111 with a 10 MHz tone at the input during the search, at 1/3, 2/3 and the
# whole of full scale, each at eight phases, and with no tone; doc/calibration_tone.rst
calibration-tone: all
	tclsh sweeps/calibration_tone.tcl $(SWEEP_ARGS)

# the ac bench's mismatch samples at CORNER, each run again with mismatch on one device group at a
# time; the table is written to build/mismatch/CORNER_groups/groups.rst, and -split devices gives
# finer groups. doc/mismatch_groups.rst
mismatch-groups: all
	signoff sim signoff/gulsa.toml ac --corner $(CORNER) --samples 10 -j 2 --out build/mismatch/$(CORNER)
	tclsh sweeps/mismatch_groups.tcl -run build/mismatch/$(CORNER) -codes 0,1 $(SWEEP_ARGS)
