# LIRA: reflective BPSK code modulator IP (IHP SG13G2). `make help` lists the targets.
# Each bench runs through `signoff sim` at one corner; `make test` is the project's test command.
PY ?= python3
CORNER ?= tt

.PHONY: help setup modulate test unit signoff sweep-taper pending clean

help:
	@echo "make setup        install the Python packages the tools and tests use (Debian packages)"
	@echo "make modulate     the main job: the modulate bench at CORNER (default tt) and its plot"
	@echo "make test         unit tests of the measurement code, then signoff run on each configuration"
	@echo "make sweep-taper  the stack's taper sweep at tt (P1dB, edge, stress against x), docs/taper.md"
	@echo "make pending      print signoff/pending, the list of what is not met"

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-numpy python3-pytest python3-matplotlib

modulate:
	signoff sim signoff/lira.toml modulate --corner $(CORNER)
	$(PY) tools/plot_modulate.py build/signoff/lira.sim.modulate/spec/modulate/$(CORNER) docs/modulate_$(CORNER).png

unit:
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

test: unit signoff

sweep-taper:
	$(PY) tools/sweep_taper.py --corner tt --jobs 3 --out docs/taper.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
