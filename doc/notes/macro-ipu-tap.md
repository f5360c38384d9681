# Bias fault lost the macro's ipu tap

The first macro tapped `ipu` at the right end of its metal2 track in the bias, 39.11 um into the block. The track's ends follow the mirror fingers that feed it, and the planted `bias_ipu_mirror_inverted` fault leaves only the middle finger on `ipu`. In the fault's copy the track stopped short of the tap, the macro's `ipu` route ended on bare metal, and LVS of the rebuilt macro failed with `ipu` split in two, so the fault could not have run at all.

The bias script now runs the `ipu` track to x = 38.91 um whichever fingers feed it. The clean bias is the same shape for shape (an XOR of the two GDS files is empty), and under the fault the macro matches its patched schematic and the model's dead time is simulated on the faulty mirror.
