# Output gate against the 1 ns output budget

With the falling-edge window, `addr` and `collision` each come from a rising and a falling flop joined by an XOR, so that they change on either edge without a glitch. The first flow run after that change (`flow/flow.sh` into `/tmp/logic_runs/flow1`) missed setup at slow by 0.094 ns, on `addr[1]`. The path is the clock tree (0.41 ns), the flop (0.32 ns), `sg13g2_xor2_1` (0.20 ns) and the port buffer that the flow places (0.18 ns), against the 1 ns that the co-simulation allows from the clock edge to an output.

We dropped the output port buffers (`BUFFER_PORTS_ARGS = -inputs` in `flow/config.mk`), so the XOR drives the port itself. The second run (`/tmp/logic_runs/flow2`) still misses by 0.0097 ns at slow, because the kit has no stronger XOR and `sg13g2_xor2_1` takes 0.29 ns into the 10 fF port load. Every other path meets, the half-cycle paths with 0.245 ns at slow.

The miss is open. The next things to try are a shorter clock tree for the output flops, or a `sg13g2_mux2_2` that picks whichever flop published last, with both flops reloaded to the same value so that its select only moves while its inputs agree.
