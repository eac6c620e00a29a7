rtl_sources = $(shell cat rtl/files.f)

.PHONY: rtl-lint

# read_slang defines SYNTHESIS, which would bring in the clock buffer's
# library cell, so the check synthesizes the plain assignment in its place
rtl-lint: rtl/files.f $(rtl_sources)
	verilator --lint-only -Wall --top-module lane_logic -f rtl/files.f
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang -U SYNTHESIS -f rtl/files.f --top lane_logic; synth -top lane_logic; tee -o build/rtl/stat.txt stat"
	@awk '$$2 == "cells" { print "lane_logic cells = " $$1; found = 1 } END { exit !found }' build/rtl/stat.txt
