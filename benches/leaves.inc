* Every leaf's schematic, for the decks that a drawn leaf's own configuration
* runs, which lists that leaf alone. Where a configuration lists a leaf,
* signoff uses its own copy of it instead.
.include circuits/tousca_bias.spice
.include circuits/tousca_ctrl_amp.spice
.include circuits/tousca_we_amp.spice
.include circuits/tousca_mirror.spice
.include circuits/tousca_mirror_core.spice
.include circuits/tousca_buffer.spice
.include circuits/tousca_trim_dac.spice
.include circuits/tousca_comparator.spice
