PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The benches' post scripts run as python3, so the venv goes first on the path.
export PDK_ROOT
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: bench test pytest signoff lock clean layout sweep curves directions harvest

# the main bench at typical, with its figures
bench: $(VENV)/ready layout
	signoff sim signoff/wendra.toml function --corner tt

# the model over power and load at the three locked corners, written to doc/sweep
# Stale records would pass for new ones, so the run folders are removed first.
sweep: $(VENV)/ready layout
	@rm -rf build/sweep
	@mkdir -p build/sweep
	@date +%s > build/sweep/started
	@git describe --always --dirty > build/sweep/commit
	@for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/wendra.toml blocks --corner $$corner --out build/sweep/$$corner \
			> build/sweep/$$corner.log 2>&1 & echo $$! > build/sweep/$$corner.pid; \
	done; \
	status=0; \
	for corner in tt ss_cold ff_hot; do \
		wait $$(cat build/sweep/$$corner.pid) || { \
			tail -n 20 build/sweep/$$corner.log; \
			echo "sweep: the block runs at $$corner failed, see build/sweep/$$corner.log" >&2; \
			status=1; }; \
	done; \
	exit $$status
	python3 -m wendra.sweep build/sweep doc/sweep

# the pce points swept up from 0 V and down from the clamp level at the locked corners and
# the cap pairings, side by side, written to doc/directions
directions: $(VENV)/ready layout
	@rm -rf build/directions
	@mkdir -p build/directions
	@date +%s > build/directions/started
	@for corner in tt ss_cold ff_hot ss_cold_clow ff_hot_chigh tt_chigh tt_clow; do \
		case $$corner in tt|ss_cold|ff_hot) config=signoff/wendra.toml ;; *) config=signoff/crossings.toml ;; esac; \
		signoff sim $$config directions --corner $$corner --samples 0 -j 1 --out build/directions/$$corner \
			> build/directions/$$corner.log 2>&1 & echo $$! > build/directions/$$corner.pid; \
	done; \
	status=0; \
	for corner in tt ss_cold ff_hot ss_cold_clow ff_hot_chigh tt_chigh tt_clow; do \
		wait $$(cat build/directions/$$corner.pid) || { \
			tail -n 20 build/directions/$$corner.log; \
			echo "directions: the run at $$corner failed, see build/directions/$$corner.log" >&2; \
			status=1; }; \
	done; \
	exit $$status
	python3 -m wendra.directions record build/directions doc/directions

# the off modulator's share of the pin power and its switch's drive at the trough, -20 to -10 dBm
# at the locked corners, written to doc/harvest
harvest: $(VENV)/ready layout
	@rm -rf build/harvest
	@mkdir -p build/harvest
	@date +%s > build/harvest/started
	@for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/wendra.toml harvest --corner $$corner --samples 0 -j 1 --out build/harvest/$$corner \
			> build/harvest/$$corner.log 2>&1 & echo $$! > build/harvest/$$corner.pid; \
	done; \
	status=0; \
	for corner in tt ss_cold ff_hot; do \
		wait $$(cat build/harvest/$$corner.pid) || { \
			tail -n 20 build/harvest/$$corner.log; \
			echo "harvest: the run at $$corner failed, see build/harvest/$$corner.log" >&2; \
			status=1; }; \
	done; \
	exit $$status
	python3 -m wendra.harvest record build/harvest doc/harvest

# transistor curves of the datasheet, with the model and limiter from make sweep's block runs;
# the 100 kOhm sweeps start at -24 dBm, since their peak lies below -18 dBm,
# the nine runs side by side
curves: $(VENV)/ready layout
	@test -d build/sweep/tt || { echo "curves: run make sweep first" >&2; exit 1; }
	@rm -rf build/curves
	@mkdir -p build/curves
	@git describe --always --dirty > build/curves/commit
	@for corner in tt ss_cold ff_hot; do \
		for load in 50k 100k; do \
			case $$load in 100k) bottom=-24 ;; *) bottom=-18 ;; esac; \
			signoff sim signoff/wendra.toml pce --corner $$corner --at rload=$$load --at pbottom=$$bottom --at sweep=1 --samples 0 -j 1 \
				--out build/curves/pce_$${load}_$$corner > build/curves/pce_$${load}_$$corner.log 2>&1 & \
			echo $$! > build/curves/pce_$${load}_$$corner.pid; \
		done; \
		signoff sim signoff/wendra.toml startup --corner $$corner --samples 0 -j 1 \
			--out build/curves/startup_$$corner > build/curves/startup_$$corner.log 2>&1 & \
		echo $$! > build/curves/startup_$$corner.pid; \
	done; \
	status=0; \
	for pid in build/curves/*.pid; do \
		wait $$(cat $$pid) || { \
			run=$$(basename $$pid .pid); tail -n 20 build/curves/$$run.log; \
			echo "curves: the run $$run failed, see build/curves/$$run.log" >&2; \
			status=1; }; \
	done; \
	exit $$status
	$(PYTHON) doc/curves.py --runs build/curves --blocks 'build/sweep/{corner}'

# unit tests, then every sign-off configuration, whole
test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# PYTHON PACKAGES
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy scikit-rf pytest matplotlib
	touch $@

# The configurations run side by side, so that one's short benches fill the cores that
# another's long model runs leave idle; their logs are printed in turn once all have ended.
signoff: $(VENV)/ready layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff-$$name.log 2>&1 & echo $$! > build/signoff-$$name.pid; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/signoff-$$name.pid); code=$$?; \
		echo "== signoff run $$config"; \
		cat build/signoff-$$name.log; \
		verdict=$$(tail -n 1 build/signoff-$$name.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict (exit $$code)"; status=1 ;; \
		esac; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

lock:
	signoff lock

# CPU seconds of every bench run that the last make signoff left in build/signoff
.PHONY: ledger
ledger: $(VENV)/ready
	$(PYTHON) -m wendra.ledger build/signoff

# every drawn leaf, then the macro's top cell and its LEF, in batch Magic with the kit's device generators
LEAVES := $(basename $(notdir $(wildcard layout/wendra_*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	@for cell in $(LEAVES) wendra; do \
		rm -f build/layout/$$cell.gds; \
		$(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
		test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; echo "layout: Magic wrote no build/layout/$$cell.gds" >&2; exit 1; }; \
	done
	@test -s build/layout/wendra.lef || { cat build/layout/wendra.log; echo "layout: Magic wrote no build/layout/wendra.lef" >&2; exit 1; }

clean:
	rm -rf build
