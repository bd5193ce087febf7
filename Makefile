# puck-loop — a 10-bit, 250 kS/s cyclic ADC in IHP SG13G2.
#   make          the whole converter on transistors converts the staircase at tt; results table
#   make check    builds everything from source, unit tests, logic bench, signoff run, pending list
#   make seq      re-synthesises the sequencer and rewrites cells/puck_seq.spice (generated)
#   make corners  runs every bench at tt, ss and ff one by one (long; results in build/)
#   make layout   draws the core from layout/*.tcl into build/layout/ (layout-png: doc/ pictures)
#   make crossings, make gain-doubled, make beta   design-review runs outside CI (doc/crossings.md, R8)
#   make plots    the datasheet's plots from the last signoff run (needs matplotlib)

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/puck.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

.PHONY: all check test seq seq-check seq-tb layout layout-png conv-stream signoff cpu pending corners crossings gain-doubled beta plots clean

all: layout
	$(SIGNOFF) sim $(CONFIG) conv --corner tt
	@echo; cat build/signoff/puck.sim.conv/spec/table.md

check: seq-check test seq-tb layout signoff cpu pending

test:
	$(PYTHON) -m pytest -q tests

# --- the sequencer: RTL -> sg13g2_stdcell netlist -> SPICE (generated, committed) ---
seq:
	$(PYTHON) rtl/synth.py --out cells/puck_seq.spice --build build/synth

seq-check:
	$(PYTHON) rtl/synth.py --out build/synth/puck_seq.spice --build build/synth
	@diff -q build/synth/puck_seq.spice cells/puck_seq.spice \
	  || { echo "cells/puck_seq.spice is not what rtl/ synthesises: run make seq"; exit 1; }

seq-tb:
	@mkdir -p build/tb
	iverilog -g2012 -o build/tb/puck_seq_tb tb/puck_seq_tb.sv rtl/puck_seq.sv
	vvp -N build/tb/puck_seq_tb +table=tb/puck_seq_table.txt

# --- the transistors' decisions at tt, recorded for the logic bench's replay (generated, committed) ---
conv-stream: layout
	$(SIGNOFF) sim $(CONFIG) conv --corner tt
	$(PYTHON) -m benches.record build/signoff/puck.sim.conv/spec/conv/tt 1.2 tests/cases/conv_tt_stream.txt

# --- the drawn core: Magic scripts -> build/layout/*.gds (nothing built is committed) ---
layout:
	$(MAKE) -C layout

layout-png: layout
	$(MAKE) -C layout png

# --- sign-off: every configuration in signoff/, whole; wall time and CPU summed over its runs ---
# Twelve slots on the 8 cores: the gain benches hold theirs while they wait for the model bench's
# sweep, and with eight the conv bench, the longest, started 22 minutes into the run.
signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; \
	  /usr/bin/time -f "== $$c: wall %e s, CPU %U s user + %S s system, summed over its runs" \
	    $(SIGNOFF) run $$c -j 12; done

cpu:
	$(PYTHON) -m benches.cpu build/signoff/puck/spec

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# --- each block's shortest bench at the four crossings, outside CI (doc/crossings.md) ---
crossings: layout
	$(PYTHON) -m benches.crossings

# --- the MDAC sweep at ss with the clock period doubled (design review R8), outside CI ---
gain-doubled: layout
	$(SIGNOFF) sim benches/gain_doubled.toml gain --corner ss

# --- the amplification phase's feedback factor at tt, ss and ff, outside CI ---
beta: layout
	@for c in tt ss ff; do $(SIGNOFF) sim benches/beta.toml beta --corner $$c || exit 1; done

# --- the datasheet's plots from the last signoff run (generated, committed) ---
plots:
	$(PYTHON) doc/plots.py build/signoff/puck/spec doc

corners:
	@for b in offset decide loop startup gain power sample conv; do for c in tt ss ff; do \
	  echo "== $$b $$c"; $(SIGNOFF) sim $(CONFIG) $$b --corner $$c || true; done; done

clean:
	rm -rf build
