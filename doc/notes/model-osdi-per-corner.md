# Model bench: one compiled model for each corner

The model bench first compiled the model with `make -s model` into `build/model/tia_amp.osdi`, shared by every run. Two corners started together then ran openvaf on the same file at once, and a `make model` in the worktree while they ran replaced it once more. One run stopped with "openvaf wrote no build/model/tia_amp.osdi", and in the other ngspice failed on the model's first deck (`signoff sim signoff/tia.toml model --corner slow_cold` and `--corner fast_hot`, started together).

The command now runs `make -s model MODEL_DIR=$SIGNOFF_DIR`, so each corner compiles its own copy into its run folder and loads that one. `make model` on its own still writes `build/model/tia_amp.osdi`. With the change, tt and slow_cold ran together and both finished.
