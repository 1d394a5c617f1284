# make signoff ran the locked limits files as configurations

`make signoff` took every signoff/*.toml as a configuration, so once the locked files of the drawn cells sat beside slitone.limits.toml it also ran `signoff run` on slitone.limits.toml, vco_bank.limits.toml and vco_core.limits.toml. Those hold limits but no benches, so each ended SIGNOFF FAIL with every row unmeasured, and the clean-clone run of .ci/run on commit aad11bd (2026-12-24, 06:02 UTC) would have failed on them although slitone.toml ended SIGNOFF OPEN with its fault caught.

The Makefile now filters out *.limits.toml, so it runs slitone.toml, vco_bank.toml and vco_core.toml only.
