KITS := sky130 sg13g2
PYTHON ?= python3
KUTSIZER := $(PYTHON) -m kutsizer
REBUILD := $(addprefix rebuild-,$(KITS))
HALF := $(addprefix half-,$(KITS))

# detector capacitances (pF) of make range, and the one of each kit that make check sizes and proves:
# sky130 at 2 pF, where its csa bandwidth error lay furthest from the design point, and sg13g2 at 8 pF,
# the largest detector that it sizes, where the snr sets the current
RANGE_PF := 2 5 10
RANGE := $(foreach kit,$(KITS),$(addprefix range-$(kit)-,$(RANGE_PF)))
RANGE_CHECK := range-sky130-2 range-sg13g2-8
range_kit = $(word 1,$(subst -, ,$(1)))
range_pf = $(word 2,$(subst -, ,$(1)))
range_items = $(foreach copy,$(1:range-%=%),$(call range_kit,$(copy)):$(call range_pf,$(copy)):build/range/$(copy))

.PHONY: all check test proof signoff pending clean range range-check $(KITS) $(REBUILD) $(HALF) \
	$(sort $(RANGE) $(RANGE_CHECK))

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

# a copy at another detector capacitance on the main build's tables: sized, netlisted, its own
# half-width copy and the proof. A failed size step leaves its message in size.log for the table.
# PYTHON must be an absolute path or on PATH, because the steps run inside the copy.
$(sort $(RANGE) $(RANGE_CHECK)): range-%:
	$(PYTHON) -m kutsizer.detector_range copy --kit $(call range_kit,$*) --pf $(call range_pf,$*) build/range/$*
	cd build/range/$* && if $(KUTSIZER) size --kit $(call range_kit,$*) > size.log 2>&1; then \
		$(KUTSIZER) views --kit $(call range_kit,$*) > views.log 2>&1 || { cat views.log; exit 1; }; \
		$(MAKE) --no-print-directory half-$(call range_kit,$*) PYTHON=$(PYTHON) > half.log 2>&1 || { cat half.log; exit 1; }; \
		$(KUTSIZER) proof --kit $(call range_kit,$*) > proof.log 2>&1; grep -h '^PROOF \|^kutsizer ' proof.log; \
	else grep -h '^kutsizer ' size.log; fi

# outside make check: the table of every kit and capacitance of RANGE_PF in the noise sizing document
range: $(RANGE)
	$(PYTHON) -m kutsizer.detector_range table --doc doc/noise.rst --command "make range" $(call range_items,$(RANGE))

range-check: $(RANGE_CHECK)
	$(PYTHON) -m kutsizer.detector_range check $(call range_items,$(RANGE_CHECK))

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
check: all test proof range-check signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
