# VIDLE and VREF after a 10 us supply ramp, on the ladder and idle buffer alone, at every corner
.PHONY: ladder-ramp

ladder-ramp:
	mkdir -p build/ladder_ramp
	printf 'include = "signoff/rumzo.toml"\n\n[[bench]]\nname = "ladder_ramp"\ndeck = "benches/ladder_ramp.sp"\n' > build/ladder_ramp/ramp.toml
	signoff sim build/ladder_ramp/ramp.toml ladder_ramp --corner tt,ss,ff,sf,fs -j 2 --out build/ladder_ramp/runs
