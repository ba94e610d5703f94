# SIMULATOR SETTINGS STUDY
# The whole-DAC benches at other tolerances, time steps and row extractions, each run once
# (benches/study.py); about three hours on 8 cores. Results in build/study/results.csv.
.PHONY: study

study: all
	$(PYTHON) benches/study.py -j 6
