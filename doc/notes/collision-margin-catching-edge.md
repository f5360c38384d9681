# Collision margin took the wrong catching edge

The worst-phase collision margin takes the strobe's wait for the edge that catches it off the measured margin. The pattern script took that edge to be the first clock edge after the strobe. On the macro's extraction at fast, both pairs' strobes rose 9 ps and 32 ps before an edge, too late for its flops, and were caught one half cycle later: the window closed 22 ns after that first edge instead of 20 ns. The script counted a wait of 9 ps where the strobe had waited 2.0 ns, and printed 3.27 ns where the worst phase gives 1.27 ns. The typical corner of the run before the macro was most likely the same case (its strobe came 10 ps before a falling edge, as the datasheet's event table says, and its figure was 3.30 ns), but that run was not looked at again.

`moorbus/post.py` now counts the catching edge back from the edge that closes the window, by the window's length in half cycles, which it reads from the RTL (10). A window that does not fit a whole number of half cycles after the strobe is an error. Rerun on the waveforms of the clean-clone run of 42f2fcd, the script gives 1.31, 1.49 and 1.27 ns at typ, slow and fast against the 1 ns row, and the clean-clone run of 2b30698 with the script gives the same. The tests give the script a strobe that misses its edge and a window longer than the RTL's.
