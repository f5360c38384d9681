# Receiver hysteresis margin at fast

With MNF at 0.3 um (half of MN1) the slow sweep put the rising threshold at 0.59 VDDH at typ instead of the intended 0.61, and the hysteresis came to 0.166 VDDH at typ and 0.155 at fast, barely above the 0.15 limit. MNF is now 0.4 um. This moves only the rising threshold, so the falling threshold that times every event stays at 0.43 VDDH at typ.

Figures after the change, from `signoff run signoff/receiver.toml` on the extracted layout:

| corner | low threshold | high threshold | hysteresis | delay |
|---|---|---|---|---|
| typ | 1.407 V | 2.016 V | 0.184 VDDH | 229 ps |
| slow | 1.210 V | 1.822 V | 0.204 VDDH | 255 ps |
| fast | 1.610 V | 2.223 V | 0.170 VDDH | 212 ps |

On the schematic (`signoff sim signoff/receiver.toml hysteresis --schematic`) the hysteresis is 0.182, 0.202 and 0.167 VDDH at typ, slow and fast.
