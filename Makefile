# ambgmc

CONFIG := signoff/ambgmc.toml
PYTHON ?= python3
BENCHES := $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(CONFIG)", "rb")).get("bench", [])))')

.PHONY: all tt test signoff clean $(addprefix tt-,$(BENCHES))

all: tt

# Run benches at the typical corner and print the whole table.
# signoff exits 1 both for a missed row and for a run that gave no value, so
# the recipe fails only on its "not measured" rows, a missing table or any
# other exit code, and leaves missed rows to the table.
define typical
	@test -n "$(1)" || { echo "tt: no bench found in $(CONFIG)"; exit 1; }
	@mkdir -p build && rm -rf build/signoff/$(2) build/$(2).status
	@echo "tt: signoff sim $(CONFIG) $(1) --corner tt"
	@{ signoff sim $(CONFIG) $(1) --corner tt --samples 0 -j 2 --out build/signoff/$(2); \
	  echo $$? > build/$(2).status; } 2>&1 | tee build/$(2).log
	@status=$$(cat build/$(2).status); \
	table=build/signoff/$(2)/spec/table.md; \
	if [ -f $$table ]; then echo; cat $$table; echo; fi; \
	if [ ! -f $$table ]; then echo "tt: no table written (signoff exit $$status)"; exit 1; fi; \
	if grep -q '^row .*, not measured' build/$(2).log; then \
	  echo "tt: a bench could not run, see the rows not measured above"; exit 1; fi; \
	case $$status in \
	  0) echo "tt: every bench ran" ;; \
	  1) grep -q '^row .*, missed' build/$(2).log || { echo "tt: signoff exit 1 without a missed row"; exit 1; }; \
	     echo "tt: every bench ran, some rows missed" ;; \
	  *) echo "tt: signoff exit $$status"; exit 1 ;; \
	esac
endef

tt:
	$(call typical,$(BENCHES),tt)

$(addprefix tt-,$(BENCHES)): tt-%:
	$(call typical,$*,tt-$*)

test:
	$(PYTHON) -m pytest tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
