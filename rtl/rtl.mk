rtl_sources = $(shell cat rtl/files.f)

.PHONY: rtl-lint

rtl-lint: rtl/files.f $(rtl_sources)
	verilator --lint-only -Wall --top-module lane_logic -f rtl/files.f
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang -f rtl/files.f --top lane_logic; synth -top lane_logic; tee -o build/rtl/stat.txt stat"
	@awk '$$2 == "cells" { print "lane_logic cells = " $$1; found = 1 } END { exit !found }' build/rtl/stat.txt
