# Controller binary not found

With the d_cosim model inside cells/ligain_logic.spice, signoff runs failed with "$root/build/rtl/ligain_ctrl.vvp: Unable to open input file". signoff fills in $ROOT only in the deck, not in the cell files that it supplies, and ngspice lowercases the model line, including the quoted path. The model ligain_ctrl_cosim is now defined in every deck that uses the logic:

```
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p
```

signoff then links the binary into the run folder under a short lowercase name. A deck that leaves the model out fails with a missing model, so the omission cannot pass silently. For plain ngspice runs outside signoff, the path must be written out in lowercase characters only.
