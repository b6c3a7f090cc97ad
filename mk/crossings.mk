crossing_corners := ss_1p08V_105C,ff_1p08V_105C,ff_1p32V_m40C,ss_bcs_1p08V_m40C,ff_wcs_1p32V_105C
crossing_benches := access leakage snm sense_offset dff_timing write_far

.PHONY: crossings

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: all
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(crossing_benches) --corner $(crossing_corners) \
	  -j $(jobs) --out build/signoff/crossings 2>&1 | tee build/crossings/summary.log
