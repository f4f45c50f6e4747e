# telmar-drive

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup power test unit signoff pending tables detector-law crossings clean

all: power

# Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Main job: the power bench at the typical corner
power: setup
	signoff sim signoff/telmar-drive.toml power --corner tt

# Unit tests, whole sign-off, open items
test: setup unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

tables:
	$(PYTHON) tools/gmid_tables.py --out build/gmid

# Typical detector law, regenerated whenever the chain changes
detector-law:
	$(PYTHON) -m telmar.detector_law_table

# Each block's shortest bench at the crossings, outside CI; results go in doc/crossings.md
crossings: setup
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
