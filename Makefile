# pam4tx: make help lists the targets. `make lane` and `make check` each do all set-up on a fresh machine.
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: help setup lane check test signoff channel tables plots clean

help:
	@echo "make lane     the lane at the typical corner through signoff (CORNER=tt), its figures printed"
	@echo "make check    the project's tests, then signoff run on signoff/pam4tx.toml (what CI runs)"
	@echo "make test     the project's tests only"
	@echo "make signoff  signoff run on signoff/pam4tx.toml only"
	@echo "make channel  regenerate circuits/channel.sp and its loss plot from model/channel.py"
	@echo "make tables   regenerate the gm/ID and delay tables in doc/tables/ (four corners)"
	@echo "make plots    the eye at tt (doc/plots/eye_tt.png) from a fresh lane run"
	@echo "make setup    install the Python packages the project imports (requirements.txt)"

setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the signoff command is missing (a needed tool)"; exit 1; }
	@touch $@

lane: setup
	signoff sim signoff/pam4tx.toml lane --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c; done

check: test signoff

channel: setup
	$(PYTHON) -m model.channel --write circuits/channel.sp --plot doc/plots/channel_loss.png

tables: setup
	$(PYTHON) benches/tables.py --all

plots: setup
	$(PYTHON) benches/lane.py --corner tt --plot doc/plots/eye_tt.png

clean:
	rm -rf build
