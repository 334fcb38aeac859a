# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off the padprobe channel
# ----------------------------------------------------------------------------

CONFIG  := signoff/padprobe.toml
CORNER  ?= typical
PYTHON  ?= python3
GDS     := build/gds/compensation_array.gds

.PHONY: all tone test signoff bench startup trim_sweep trim_sweep_gel overload ripple mismatch crossed harmonics cs_sweep layout ci clean

all: test

# main job: the channel at one corner on the water-fit element
tone: $(GDS)
	signoff sim $(CONFIG) channel_water --corner $(CORNER)
	$(PYTHON) scripts/tone_spectrum.py build/signoff/padprobe.sim.channel_water/spec/channel_water/$(CORNER) build/tone_spectrum_$(CORNER).png

# one bench at one corner, for example make bench BENCH=ota1_loop
bench: $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	signoff run $(CONFIG)

# supply ramp and step, about 80 minutes of one core, recorded in doc/runs
startup: $(GDS)
	$(PYTHON) scripts/record_run.py channel_startup $(CORNER) doc/runs/channel_startup_$(CORNER).txt

# the tone around the in-deck trim, Cc one code either way, Rc two codes either way
trim_sweep: $(GDS)
	$(PYTHON) scripts/record_run.py channel_water $(CORNER) doc/runs/trim_sweep_cc_$(CORNER).txt --at ccoffset=-1,1
	$(PYTHON) scripts/record_run.py channel_water $(CORNER) doc/runs/trim_sweep_rc_$(CORNER).txt --at rcoffset=-2,2

# the same sweep with the gel-fit element, its centre included
GEL := --at cs_elem=1.525p --at cm_elem=563f --at lm_elem=1.56m --at rm_elem=5.9k
trim_sweep_gel: $(GDS)
	$(PYTHON) scripts/record_run.py channel_water $(CORNER) doc/runs/trim_sweep_cc_gel_$(CORNER).txt --at ccoffset=-1,0,1 $(GEL)
	$(PYTHON) scripts/record_run.py channel_water $(CORNER) doc/runs/trim_sweep_rc_gel_$(CORNER).txt --at rcoffset=-2,2 $(GEL)

# burst 6 dB above full scale, then idle: recovery in cycles
overload: $(GDS)
	$(PYTHON) scripts/record_run.py channel_overload $(CORNER) doc/runs/channel_overload_$(CORNER).txt

# idle channel with 1 mV at 5 MHz on the supply
ripple: $(GDS)
	$(PYTHON) scripts/record_run.py channel_ripple $(CORNER) doc/runs/channel_ripple_$(CORNER).txt

# the water-fit tone with three fixed-seed mismatch samples at typical
mismatch: $(GDS)
	$(PYTHON) scripts/record_run.py channel_water typical doc/runs/channel_water_mismatch.txt --samples 3 -j 3

# block benches at the crossed corners, recorded in doc/runs; BENCHES="a b"
# reruns some of them into a record of their own, JOBS runs at once
JOBS ?= 2
crossed: $(GDS)
	$(PYTHON) scripts/crossed_corners.py -j $(JOBS) $(BENCHES)

# the 5 MHz tone over 1024 cycles (bin 43) at -3 and -20 dBFS, 15 to 25 minutes of one core a run
harmonics: $(GDS)
	status=0; \
	for corner in typical slow_cold; do \
	  for level in -3 -20; do \
	    $(PYTHON) scripts/record_run.py channel_water $$corner doc/runs/harmonics_$${corner}_$${level}dbfs.txt \
	      --at ncycles=1024 --at tone_bin=43 --at tone_dbfs=$$level || status=1; \
	  done; \
	done; \
	exit $$status

# the ends of the Cs range and the gel fit at the outer corners, about 10 minutes of one core a run
cs_sweep: $(GDS)
	status=0; \
	for corner in slow_cold fast_hot; do \
	  $(PYTHON) scripts/record_run.py channel_water $$corner doc/runs/cs_sweep_$${corner}_cs_1p2.txt \
	    --at cs_elem=1.2p || status=1; \
	  $(PYTHON) scripts/record_run.py channel_water $$corner doc/runs/cs_sweep_$${corner}_cs_3p0.txt \
	    --at cs_elem=3p || status=1; \
	  $(PYTHON) scripts/record_run.py channel_water $$corner doc/runs/cs_sweep_$${corner}_gel.txt \
	    $(GEL) || status=1; \
	done; \
	exit $$status

# the compensation array's GDS, drawn with the klayout module of $PYTHON_EXE
$(GDS): layout/compensation_array.py
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/compensation_array.py $@

# always redrawn, as CI does
layout:
	$(MAKE) --always-make $(GDS)

ci:
	bash .ci/run

clean:
	rm -rf build
