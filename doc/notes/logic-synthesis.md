# Yosys found no mdll_ctrl

`yosys -p "read_slang rtl/*.sv; synth -top mdll_ctrl; check"` stops with "Module `mdll_ctrl' not found".
read_slang elaborates only the modules that nothing instantiates, which is the d_cosim wrapper `mdll_cosim`, and inlines mdll_ctrl into it, so no module of that name is left.
The top must be named when the sources are read:

```
TMPDIR=/tmp yosys -p "read_slang --top mdll_ctrl rtl/*.sv; synth -top mdll_ctrl; check -assert"
```

This run (logic, generic gates before any library mapping) reports no problem and no latch, with 207 flip-flops and 1341 cells in all.
The one warning, "The network is combinational", is printed by ABC for every purely combinational network that Yosys hands it and says nothing about this design.
Only FORCE is clocked on the falling edge of REF.
The 13 flops that sample restore, restore_band and restore_fine have no reset, because they load while reset is asserted.
