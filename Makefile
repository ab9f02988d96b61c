VENV := .venv
PY   := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
# Yosys's abc hangs with a long TMPDIR.
export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: main test
main: $(VENV)/.installed
	$(PY) -m lithe_sigma run
	$(PY) -m lithe_sigma check

test: $(VENV)/.installed
	$(PY) -m pytest -q

$(VENV)/.installed: requirements.txt
	test -x $(PY) || python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@
