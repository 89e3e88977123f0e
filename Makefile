# ambgmc

CONFIG := signoff/ambgmc.toml
BENCHES := ac tempco thd noise supply step eye cmfb startup cell
PYTHON ?= python3

.PHONY: all tt test signoff clean $(addprefix tt-,$(BENCHES))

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

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
