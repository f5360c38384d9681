# Output gate against the 1 ns output budget

With the falling-edge window, `addr` and `collision` each came from a rising and a falling flop joined by an XOR, so that they changed on either edge without a glitch. The first flow run after that change (`flow/flow.sh` into `/tmp/logic_runs/flow1`) missed setup at slow by 0.094 ns, on `addr[1]`. The path is the clock tree (0.41 ns), the flop (0.32 ns), `sg13g2_xor2_1` (0.20 ns) and the port buffer that the flow places (0.18 ns), against the 1 ns that the co-simulation allows from the clock edge to an output.

We dropped the output port buffers (`BUFFER_PORTS_ARGS = -inputs` in `flow/config.mk`), so the XOR drove the port itself. The second run (`/tmp/logic_runs/flow2`) still missed by 0.0097 ns at slow, because the kit has no stronger XOR and `sg13g2_xor2_1` takes 0.29 ns into the 10 fF port load.

## Fix

`addr`, `collision` and `event_o` now leave straight from rising-edge flops with no gate after them. A window that closes on the falling edge captures the address and the flag in falling-edge flops at that edge, as `nrech` falls, and the output flops load them on the next rising edge, which also raises `event_o`. The event of a falling-edge close therefore comes half a cycle (2 ns) after `nrech` falls. `nrech` and `arm` keep their NOR of one rising and one falling flop, because the pulse must start and end on the falling edge.

The first run with this logic (`/tmp/logic_runs2/flow1`) met setup at slow with 0.054 ns. The worst path was a new half-cycle one, from the falling pulse flop through the `arm` NOR into the arming logic. At a rising edge that flop always equals `late_publish`, so the arming logic now reads `late_publish` instead. The next run (`/tmp/logic_runs2/flow2`) meets with 0.089 ns at slow, on the half-cycle path from the falling strobe chain to the rising pulse flop, and the outputs keep 0.67 ns of the output budget at slow.

When the clash gate lost `arm` (note "A photon just after the window flagged the next event"), the flow in the clean-clone run of 62b21c1 met setup at slow with 0.054 ns, again on a half-cycle path, and hold with 0.118 ns at fast.
