# Recorded dies of the gate-low driver

model_ci_tt.json, model_ci_ss.json and model_ci_ff.json are the parameter files that the model bench wrote (lenmodo/dies.py, `characterised`, through `parameters.write`) at each corner during the clean-clone CI run of commit 195d5d5, on the drawn tx_driver with the gate-low stage (extracted, parallel fingers merged). They are generated files, copied unchanged from that run's folders (build/signoff/lenmodo/spec/model/CORNER/parameters.json). A model bench run at tt of a later commit, with no block changed, wrote the same tt file byte for byte.

The model tests hold the model's rail droop against the droop bench of the same run (6.26, 6.42 and 6.32 mV peak-to-peak at tt, ss and ff) and read the off units' current of the drawn driver from them.
