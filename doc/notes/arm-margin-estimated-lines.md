# Arming margin on the estimated lines

The pattern now places a lone event right after each pair and prints the time from the last receiver output of the pair falling to the clock edge that arms the latch and the collision flag again. With the pixels as schematics and the line wires at the estimate of 5 fF a pitch, `signoff sim` of the pattern at slow gave 0.42 ns, short of the project row's 0.5 ns, although both lone events were still published unflagged.

The drawn array's lines carry about 37 fF of wiring each, against 90 fF in the estimate, so a released line is back sooner and its receiver output falls earlier. On the extracted column the same run gave 1.47 ns at slow. The logic therefore still arms on entry to RELEASE. If a later change slows the line release again, the fix is to set the flag only on a clash that rises while armed.
