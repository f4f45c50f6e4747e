# telmar-drive

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all setup power power-cascode test unit gds extract core-picture signoff pending tables detector-law crossings input-rating datasheet clean

all: power

# Python packages, and gdstk for the layout Python
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(LAYOUT_PYTHON) -c "import gdstk" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check gdstk

# Main job: the power bench at the typical corner, on the extracted core
power: setup extract
	signoff sim signoff/telmar-drive.toml power --corner tt -j 4

# Power bench of the cascode variant at the typical corner, on its schematic core
power-cascode: setup
	signoff sim signoff/telmar-drive-cascode.toml power --corner tt -j 2

# Unit tests, core layout, whole sign-off, open items
test: setup unit extract
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -v tests

# Core layout from the kit's PCells, and its picture
gds: setup
	$(LAYOUT_PYTHON) tools/draw_core.py --out build/gds/core.gds

# Extracted core with each PCell's fingers regrouped, simulated by every chain bench
extract: gds
	signoff extract signoff/core.toml core
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice --out build/extracted/core_merged.spice

core-picture: gds
	$(LAYOUT_PYTHON) tools/plot_core.py --gds build/gds/core.gds --out build/gds/core.png --size 900

# The core's layout checks first, then both variants' rows side by side, since each variant's
# longest runs would otherwise leave cores idle at its end; each log is printed whole.
VARIANTS := $(filter-out signoff/core%,$(filter-out %.limits.toml,$(CONFIGS)))
signoff:
	@for config in $(filter signoff/core%,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(VARIANTS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(VARIANTS); do \
		echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

tables:
	$(PYTHON) tools/gmid_tables.py --out build/gmid

# Typical detector law, regenerated whenever the chain changes
detector-law: extract
	$(PYTHON) -m telmar.detector_law_table

# Each block's shortest bench at the crossings, outside CI; results go in doc/crossings.md
crossings: setup
	$(PYTHON) tools/crossings.py

# Highest input power under M2's drain rating at 1.98 V, outside CI
input-rating: setup extract
	$(PYTHON) tools/input_rating.py -j 6

# Datasheet tables and plots from one signoff run, named in every caption
RUN ?= build/signoff/telmar-drive
LABEL ?=
WITHOUT ?=
datasheet:
	@test -n "$(LABEL)" || { echo 'make datasheet needs LABEL, for example LABEL="CI run of version abc1234"'; exit 1; }
	$(PYTHON) tools/datasheet.py --run "$(RUN)" --label "$(LABEL)" $(foreach part,$(WITHOUT),--without $(part))
	$(LAYOUT_PYTHON) tools/plot_core.py --gds "$(RUN)/../../gds/core.gds" --out doc/datasheet/core.png --size 500

clean:
	rm -rf build
