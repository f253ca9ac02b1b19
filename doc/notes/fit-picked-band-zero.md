# Fit: a picked band that no trial held

The fit's band search in two runs (note fit-band-search-runs) measures only the search's trials, and every trial has one bit set. At ff every trial reads fast for N = 10, so that search ends at band 0, which no run held, and the model and loop benches stopped with `KeyError: 0` at ff (`signoff sim signoff/mpclk.toml model --corner ff` and `loop --corner ff` on the tree after the merge of the fit's two-run search, commit b559bef; runs main-model-ff and main-loop-ff). The runs at tt and ss never pick band 0, so they did not show it.

## Fix

A picked band that is missing from the table is measured in one more run before the gain runs (`bands_end`), as the search of three fixed runs did before, and the bench fails if that reading has fewer than 50 points a cycle. `test_a_picked_band_that_was_never_a_trial_is_measured` in tests/test_fit.py fails without it. The model bench at ff then ran through: lock_time 1.198 us, phase margin 63.7 degrees (run main-model-ff on commit 8738af6, transistor blocks and the fitted model).
