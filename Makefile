KITS := sky130 sg13g2
PYTHON ?= python3
KUTSIZER := $(PYTHON) -m kutsizer

.PHONY: all check test signoff pending clean $(KITS)

all: $(KITS)

$(KITS):
	$(KUTSIZER) tables --kit $@
	$(KUTSIZER) size --kit $@
	$(KUTSIZER) views --kit $@
	$(KUTSIZER) layout --kit $@

test:
	$(PYTHON) -m pytest -q

signoff: all
	for kit in $(KITS); do signoff run signoff/channel_$$kit.toml || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
