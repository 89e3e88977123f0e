# ambgmc

CONFIG := signoff/ambgmc.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
# parallel ngspice runs, one thread each
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
SIM_JOBS ?= $(JOBS)
BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(CONFIG)", "rb")).get("bench", [])))')

CROSSED_CONFIG := records/crossed.toml
CROSSED_BENCHES := cell cmfb startup gmloop ac
CROSSED_CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("$(CROSSED_CONFIG)", "rb")).get("corner", [])))')
CROSSED_RECORD := doc/records/crossed.md

MODEL_RECORDS := records/model.toml
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all tt deps crossed test signoff clean gds layout nodeset records record-tuning record-thd \
	record-eye record-codechange record-signoff datasheet $(addprefix tt-,$(BENCHES))

all: tt

# Run benches of config $(1) at corners $(3) into build/signoff/$(4)
define simulate
	@test -n "$(2)" || { echo "$(4): no bench found in $(1)"; exit 1; }
	@test -n "$(3)" || { echo "$(4): no corner found"; exit 1; }
	@mkdir -p build && rm -rf build/signoff/$(4) build/$(4).status
	@echo "$(4): signoff sim $(1) $(2) --corner $(3) --samples 0"
	@{ signoff sim $(1) $(2) --corner $(3) --samples 0 -j $(SIM_JOBS) --out build/signoff/$(4); \
	  echo $$? > build/$(4).status; } 2>&1 | tee build/$(4).log
endef

# Print the table of build/signoff/$(1) and pass unless a bench could not run.
# signoff exits 1 both for a missed row and for a run that gave no value, so
# the recipe fails only on its "not measured" rows, a missing table or any
# other exit code, and leaves missed rows to the table.
define verdict
	@status=$$(cat build/$(1).status); \
	table=build/signoff/$(1)/spec/table.md; \
	if [ -f $$table ]; then echo; cat $$table; echo; fi; \
	if [ ! -f $$table ]; then echo "$(1): no table written (signoff exit $$status)"; exit 1; fi; \
	if grep -q '^row .*, not measured' build/$(1).log; then \
	  echo "$(1): a bench could not run, see the rows not measured above"; exit 1; fi; \
	case $$status in \
	  0) echo "$(1): every bench ran" ;; \
	  1) grep -q '^row .*, missed' build/$(1).log || { echo "$(1): signoff exit 1 without a missed row"; exit 1; }; \
	     echo "$(1): every bench ran, some rows missed" ;; \
	  *) echo "$(1): signoff exit $$status"; exit 1 ;; \
	esac
endef

# Install the Python packages that the tests, post scripts and layout import, where missing
deps:
	@$(PYTHON) -c 'import numpy, scipy, matplotlib, pytest' 2>/dev/null || { \
	  echo "deps: installing numpy, scipy, matplotlib and pytest for $(PYTHON)"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest; }
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { \
	  echo "deps: installing klayout for $(PYTHON_EXE)"; \
	  $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check klayout; }

# Run every bench at the typical corner, one signoff run per bench and as many
# at once as there are cores, then print the whole table. Each bench prints
# its figures as it finishes, and the run fails only when a bench cannot run.
tt: layout
	@echo "tt: $(words $(BENCHES)) benches at the typical corner, $(JOBS) at a time"
	@status=0; \
	$(MAKE) --no-print-directory -k -j $(JOBS) --output-sync=target SIM_JOBS=1 SKIP_LAYOUT=1 \
	  $(addprefix tt-,$(BENCHES)) || status=$$?; \
	echo; echo "tt: every row at the typical corner"; echo; \
	awk 'FNR <= 2 && NR > 2 { next } { print }' $(foreach bench,$(BENCHES),build/signoff/tt-$(bench)/spec/table.md) \
	  2>/dev/null; echo; \
	if [ $$status -ne 0 ]; then echo "tt: a bench could not run, see its lines above"; exit 1; fi; \
	echo "tt: every bench ran"

$(addprefix tt-,$(BENCHES)): tt-%: $(if $(SKIP_LAYOUT),,layout)
	$(call simulate,$(CONFIG),$*,tt,tt-$*)
	$(call verdict,tt-$*)

# Run the shortest bench of each block at the crossed corners and record the output.
# The record is written before the verdict, so a failed run is kept too.
crossed: layout
	$(call simulate,$(CROSSED_CONFIG),$(CROSSED_BENCHES),$(CROSSED_CORNERS),crossed)
	@mkdir -p $(dir $(CROSSED_RECORD))
	@{ echo "# Crossed corners"; echo; \
	  echo "These corners lie inside the specification's ranges of supply, temperature and"; \
	  echo "process, but the locked corner set does not cross them. \`make crossed\` runs the"; \
	  echo "shortest bench of each block once at every corner of \`$(CROSSED_CONFIG)\`, with"; \
	  echo "biquad 3 extracted from its layout, and this page keeps what signoff printed, missed and failed rows"; \
	  echo "included. CI does not run it."; echo; \
	  echo "| Run | |"; echo "|---|---|"; \
	  echo "| Command | \`signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS)\` |"; \
	  echo "| Date | $$(date -u '+%Y-%m-%d %H:%M UTC') |"; \
	  echo "| Revision | $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- cells benches measure signoff records 2>/dev/null || echo ', with local changes') |"; \
	  echo "| signoff exit status | $$(cat build/crossed.status) |"; echo; \
	  echo "## Table"; echo; \
	  cat build/signoff/crossed/spec/table.md 2>/dev/null || echo "signoff wrote no table."; echo; \
	  echo "## Output"; echo; echo '```'; cat build/crossed.log; echo '```'; \
	} > $(CROSSED_RECORD)
	@echo "crossed: recorded in $(CROSSED_RECORD)"
	$(call verdict,crossed)

# Run bench $(1) of $(MODEL_RECORDS) at corners $(2), $(3) at once, and write record $(4).
# The collector writes the record before it judges the run, so a failed run is kept too.
define record
	@mkdir -p build/records && rm -rf build/records/$(4) build/records/$(4).status
	@echo "$(4): signoff sim $(MODEL_RECORDS) $(1) --corner $(2) --samples 0 -j $(3) --out build/records/$(4)"
	@{ signoff sim $(MODEL_RECORDS) $(1) --corner $(2) --samples 0 -j $(3) --out build/records/$(4); \
	  echo $$? > build/records/$(4).status; } 2>&1 | tee build/records/$(4).log
	$(PYTHON) model/records.py collect-$(4) build/records/$(4) --status $$(cat build/records/$(4).status) \
	  --command "signoff sim $(MODEL_RECORDS) $(1) --corner $(2) --samples 0 -j $(3) --out build/records/$(4)"
endef

# Record the model's tuning at every corner, codes 0, 7 and 15 also on transistors
record-tuning: layout
	$(call record,record_tuning,$(RECORD_CORNERS),5,tuning)

# Record the model's distortion at tt, one point also on transistors
# Its bench runs up to five ngspice processes itself, so it runs alone.
record-thd: layout
	$(call record,record_thd,tt,1,thd)

# Run the eye bench at tt and record its eye diagrams
record-eye: layout
	$(PYTHON) doc/record_eye.py

# Run the code change from 0 to 15 at every corner and record its recovery
record-codechange: layout
	$(PYTHON) records/record_codechange.py --jobs $(JOBS)

records: record-tuning record-thd record-eye

# Fit the benches' operating point hints to the operating points at the five corners
nodeset: layout
	@mkdir -p build/records && rm -rf build/records/nodeset build/records/nodeset_1v8
	signoff sim records/operating_point.toml operating_point --corner $(RECORD_CORNERS) --samples 0 \
	  -j $(JOBS) --out build/records/nodeset
	signoff sim records/operating_point.toml operating_point --corner $(RECORD_CORNERS) --at vdd=1.8 \
	  --samples 0 -j $(JOBS) --out build/records/nodeset_1v8
	$(PYTHON) records/nodeset_fit.py build/records/nodeset build/records/nodeset_1v8 \
	  --output benches/ambgmc_nodeset.spice \
	  --bias-output benches/ambgmc_nodeset_bias.spice

# Record both sign-off runs, after signoff run on both configurations
record-signoff:
	$(PYTHON) doc/record_signoff.py build/signoff/ambgmc
	$(PYTHON) doc/record_signoff.py build/signoff/ambgmc_biquad3

# Build the datasheet from the committed records
datasheet:
	$(PYTHON) doc/datasheet.py

test: deps
	$(PYTHON) -m pytest tests

# Draw biquad 3 and write its LVS reference without the cells' wire estimates
gds: deps
	$(PYTHON_EXE) layout/ambgmc_biquad3.py
	mkdir -p build/lvs
	for cell in ambgmc_ota ambgmc_cmfb ambgmc_bank; do \
	  grep -v '^cwire' cells/$$cell.spice > build/lvs/$$cell.spice; \
	done

# Extract biquad 3 with its parallel fingers merged for the chain's benches
# (signoff extract refuses a layout that does not match its schematic)
layout: gds
	signoff extract signoff/ambgmc_biquad3.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/ambgmc_biquad3.spice build/extracted/ambgmc_biquad3_merged.spice

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
