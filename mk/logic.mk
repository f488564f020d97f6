# Logic smoke test in ngspice

.PHONY: cosim-smoke

# Clock the d_cosim model through the kit's inverters
cosim-smoke: cosim
	python3 scripts/spice_run.py benches/cosim_smoke.sp --corner tt_27C_1v80 --out $(CURDIR)/build/logic/smoke
