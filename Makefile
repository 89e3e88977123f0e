# ambgmc

CONFIG := signoff/ambgmc.toml
BENCHES := ac tempco thd noise supply step eye cmfb startup cell
PYTHON ?= python3

.PHONY: all tt test signoff clean layout $(addprefix tt-,$(BENCHES))

all: tt

# Run every bench at the typical corner and print the results
tt: $(addprefix tt-,$(BENCHES))
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; cat build/signoff/ambgmc.sim.$$bench/spec/table.md; \
	done

$(addprefix tt-,$(BENCHES)): tt-%:
	signoff sim $(CONFIG) $* --corner tt --samples 0

test:
	$(PYTHON) -m pytest tests

# Draw biquad 3, and write its LVS reference without the cells' wire estimates
layout:
	$(PYTHON_EXE) layout/ambgmc_biquad3.py
	mkdir -p build/lvs
	for cell in ambgmc_ota ambgmc_cmfb ambgmc_bank; do \
	  grep -v '^cwire' cells/$$cell.spice > build/lvs/$$cell.spice; \
	done

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
