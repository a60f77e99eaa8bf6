# The wake bench at tt, which signoff/lane.toml also runs in CI, and its enable-time sweep, outside CI

WAKE_SWEEP_CONFIG := $(BUILD)/wake_sweep.toml
WAKE_SWEEP_LOG := $(BUILD)/wake_sweep.log
# the sweep bench takes the cell line of the wake bench in signoff/lane.toml, so the two lists stay one
WAKE_CELL_LINE = awk '/^name = "wake"$$/ { on = 1 } on && /^cell = / { print; found = 1; exit } END { exit !found }' signoff/lane.toml

.PHONY: wake wake-sweep

# Run the wake bench of signoff/lane.toml at tt: bias settling from step 0, and the gated clock from step 13
# through idle entry at one code in each quadrant (11.5 CPU minutes, one ngspice run at a time)
wake:
	@mkdir -p $(BUILD)
	signoff sim signoff/lane.toml wake --corner tt 2>&1 | tee $(BUILD)/wake.log

# Run benches/wake.py --sweep at tt: four codes, ten enable times across one clk_pi period, each from
# wake step 13 through idle entry (about 3 CPU hours, two ngspice runs at a time)
wake-sweep:
	@mkdir -p $(BUILD)
	{ cat signoff/lane.toml; \
	  printf '\n[[bench]]\nname = "wake_sweep"\ncommand = "python3 benches/wake.py --sweep"\n'; \
	  $(WAKE_CELL_LINE) || exit 1; printf 'minutes = 240\n'; } > $(WAKE_SWEEP_CONFIG)
	signoff sim $(WAKE_SWEEP_CONFIG) wake_sweep --corner tt 2>&1 | tee $(WAKE_SWEEP_LOG)
