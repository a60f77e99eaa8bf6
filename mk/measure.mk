# Model parameters measured on the schematic at tt

MEASURE_CONFIG := $(BUILD)/measure.toml
MEASURE_PARAMS := $(BUILD)/signoff/measure.sim.measure/spec/measure/tt/params.txt

.PHONY: model-params

# Run benches/measure.py as a command bench on every cell of signoff/lane.toml at tt
model-params:
	@mkdir -p $(BUILD)
	awk '/^\[\[bench\]\]/ { exit } { print }' signoff/lane.toml > $(MEASURE_CONFIG)
	printf '[[bench]]\nname = "measure"\ncommand = "python3 benches/measure.py --out $$SIGNOFF_DIR/params.txt"\n' >> $(MEASURE_CONFIG)
	printf 'cell = [%s]\nminutes = 30\n' "$$(awk '/^\[\[cell\]\]/ { getline; sub(/^name = /, ""); printf "%s%s", sep, $$0; sep = ", " }' signoff/lane.toml)" >> $(MEASURE_CONFIG)
	signoff sim $(MEASURE_CONFIG) measure --corner tt
	{ echo "# measured at tt on the schematic and made by make model-params"; cat $(MEASURE_PARAMS); } > tests/cases/model_tt.params
