KITS := sky130 sg13g2
PYTHON ?= python3
KUTSIZER := $(PYTHON) -m kutsizer
REBUILD := $(addprefix rebuild-,$(KITS))
HALF := $(addprefix half-,$(KITS))

.PHONY: all check test proof signoff pending clean $(KITS) $(REBUILD) $(HALF)

all: $(KITS)

$(KITS):
	$(KUTSIZER) tables --kit $@
	$(MAKE) --no-print-directory rebuild-$@

# everything after the tables, for a copy that brings its own
$(REBUILD): rebuild-%:
	$(KUTSIZER) size --kit $*
	$(KUTSIZER) views --kit $*
	$(KUTSIZER) layout --kit $*

# the half input width fault, sized in a copy that reads the main build's tables
$(HALF): half-%:
	test -d build/$*/tables || { echo "build/$*/tables is missing: run make $* first"; exit 1; }
	rm -rf build/$*/half_width
	mkdir -p build/$*/half_width/build/$*
	cp -r kutsizer design signoff pyproject.toml build/$*/half_width/
	patch -p1 --forward --no-backup-if-mismatch -d build/$*/half_width < tests/faults/half_input_width.patch
	ln -s ../../../tables build/$*/half_width/build/$*/tables
	cd build/$*/half_width && $(KUTSIZER) size --kit $*
	cd build/$*/half_width && $(KUTSIZER) views --kit $*

# two workers, each running one ngspice at a time
test:
	$(PYTHON) -m pytest -q -n 2 --dist loadgroup --durations=10

proof: all $(HALF)
	for kit in $(KITS); do $(KUTSIZER) proof --kit $$kit || exit 1; done

signoff: all
	for kit in $(KITS); do signoff run signoff/channel_$$kit.toml || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the tests read the tables that all builds, so all comes first
check: all test proof signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
