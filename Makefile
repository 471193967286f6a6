PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: bench test pytest signoff lock clean

# the main bench at typical, with its figures
bench:
	signoff sim signoff/wendra.toml function --corner tt

# unit tests, then every sign-off configuration, whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		signoff run $$config > build/signoff-$$name.log 2>&1; code=$$?; \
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

clean:
	rm -rf build
