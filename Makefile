PYTHON3 ?= python3
SIGNOFF ?= signoff

VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
LOGS := $(BUILD)/logs

# sign-off configurations, each run whole
CONFIGS := primitives rms_detector

# steps of make test, in order
TEST_STEPS := sizing ideal unit check-rings signoff comparison

# what the sizing reads
SIZING_INPUTS := rastercells/sizing.py rastercells/averaging.py rastercells/units.py rastercells/ideal.py rastercells/primitives/mos.py rastercells/primitives/guard_ring.py rastercells/primitives/dnw_ring.py signoff/rms_detector.limits.toml \
	benches/characterise/devices.csv benches/characterise/leakage.csv

.PHONY: all test layouts unit check-rings signoff comparison bench characterise sizing ideal study pictures junctions

# A sizing whose budgets fail is written but must not count as made.
.DELETE_ON_ERROR:

# One job at a time, in the order the prerequisites are listed.
.NOTPARALLEL:

all: signoff

# Every step runs even when an earlier one fails, so that one run reports all.
test:
	@status=0; \
	for step in $(TEST_STEPS); do \
		$(MAKE) --no-print-directory $$step || status=1; \
	done; \
	exit $$status

# virtual environment
$(PYTHON):
	$(PYTHON3) -m venv $(VENV)

# Python packages
# pip keeps no cache and skips its version check, also in the build step it
# starts itself, so that nothing depends on HOME.
$(VENV)/installed: pyproject.toml | $(PYTHON)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --editable '.[test]'
	touch $@

# layouts and netlists
# Stale files of a variant that no longer builds must not reach the sign-off.
layouts: $(VENV)/installed $(BUILD)/sizing.json
	rm -rf $(BUILD)/gds $(BUILD)/spice
	$(PYTHON) -m rastercells.build $(BUILD)

# island junction lines of the detector decks
# The run rewrites the committed decks' junction blocks from the island tables.
DETECTOR_DECKS := benches/dc_transfer.sp benches/exponent.sp benches/sine.sp benches/ripple.sp benches/square.sp benches/pulse.sp benches/burst.sp \
	benches/long/sine.sp benches/long/square.sp benches/long/burst.sp

junctions: layouts
	$(PYTHON) -m rastercells.junctions $(BUILD)/islands $(DETECTOR_DECKS)

# unit tests
unit: $(VENV)/installed $(BUILD)/sizing.json
	$(PYTHON) -m pytest

# guard ring and deep n-well ring check
check-rings: layouts
	$(PYTHON) rules/rings.py --config signoff/rms_detector.toml

# device figures for the sizing script
# The run rewrites the committed tables in benches/characterise.
characterise: $(VENV)/installed
	$(PYTHON) -m rastercells.characterise $(BUILD)/characterise

# sizing and the ideal detector
sizing: $(VENV)/installed
	rm -f $(BUILD)/sizing.json
	$(MAKE) --no-print-directory $(BUILD)/sizing.json

$(BUILD)/sizing.json: $(SIZING_INPUTS) | $(VENV)/installed
	$(PYTHON) -m rastercells.sizing $@

ideal: $(VENV)/installed
	$(PYTHON) -m rastercells.ideal $(BUILD)/ideal.json

# The study rewrites its committed table in docs.
study: $(VENV)/installed
	$(PYTHON) -m rastercells.capacitor_study docs/filter_cap_open.md

# long forms of the sine, square and burst benches
# The run rewrites the committed tables and plots in results.
bench: $(VENV)/installed
	$(PYTHON) -m rastercells.long_forms $(BUILD)/long results
	$(PYTHON) -m rastercells.burst_forms $(BUILD)/long results

# pictures for the Primitives document
PICTURES := matched_pair_nfet_g5v0d10v5_w10_l1_f2_u1 mirror_pfet_g5v0d10v5_w5_l2_f2_1x4 mim_array_s5_u4

pictures: layouts
	$(PYTHON) -m rastercells.views.pictures $(BUILD)/gds docs/images $(PICTURES)

# sign-off
# Every configuration runs even when an earlier one fails. A run passes only with
# exit 0 and a last line of SIGNOFF PASS or SIGNOFF OPEN.
signoff: layouts
	@mkdir -p $(LOGS); \
	status=0; \
	for config in $(CONFIGS); do \
		log=$(LOGS)/signoff-$$config.log; \
		echo "$(SIGNOFF) run signoff/$$config.toml > $$log"; \
		if [ ! -f signoff/$$config.toml ]; then \
			echo "signoff/$$config.toml is missing" | tee $$log; \
			status=1; \
			continue; \
		fi; \
		start=$$(date +%s); \
		$(SIGNOFF) run signoff/$$config.toml > $$log 2>&1 < /dev/null; \
		code=$$?; \
		verdict=$$(tail -n 1 $$log); \
		echo "$$verdict (exit $$code, $$(( $$(date +%s) - start )) s)"; \
		case "$$code:$$verdict" in \
			"0:SIGNOFF PASS"*|"0:SIGNOFF OPEN"*) ;; \
			*) status=1 ;; \
		esac; \
	done; \
	exit $$status

# model comparison, after the sign-off
comparison: ideal
	$(PYTHON) -m rastercells.comparison $(BUILD)/signoff/rms_detector/spec/values.csv $(BUILD)/ideal.json
