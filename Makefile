# telmar-drive

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all power test unit signoff pending tables clean

all: power

# Main job: the power bench at the typical corner
power:
	signoff sim signoff/telmar-drive.toml power --corner tt

# Unit tests, whole sign-off, open items
test: unit signoff pending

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

clean:
	rm -rf build
