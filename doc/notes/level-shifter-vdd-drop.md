# Level shifter held nrech_h low when VDD fell

The cross-coupled level shifter kept `out_h` low if VDD fell while `in` was low, because both input devices turn off and the pair holds its state. For `nrech_h` that leaves all sixteen MR devices on, and a photon is then held at hundreds of uA. The weak keeper MK only sets the state at power-up with VDD absent.

MLP, a 0.3/20 um HV PMOS that is always on, now pulls `xb` up against MN2. MN2 holds `xb` low from the VDD side while `in` is low, and once VDD is gone MLP lifts `xb` and the pair flips, so `out_h` goes high. It draws about 1.5 uA at typ while `out_h` is low, so 8 ns an event for `nrech_h` and the active time for `pd_h`. In the `startup` bench, with VDD falling 2 ns into a recharge pulse, `nrech_h` is back above 90% of VDDH 20.7 ns later at slow (schematic), and the pixel fired 200 ns later re-arms through MQ in 112 ns.
