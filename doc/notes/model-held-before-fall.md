# Model re-armed a pixel that MR was already holding

The first model bench run at typ gave `count_diff = 1`: pixel 13 fired 0.17 ns before `nrech_h` at the far pixel fell through VDDH/2, and the model took it as re-armed by that pulse and published pixel 9, which fired 7 ns later. In the column, pixel 13 was still in avalanche when MR turned on, so MR held it and `nout` stayed low, pixel 9 gave no strobe and a retry cleared both. Copies of the model bench's column deck with arrivals stepped against the fall put the boundary 0.40 to 0.50 ns before the fall at typ and slow and 0.49 to 0.59 ns at fast.

The model now re-arms only pixels that fired `hold_ns` or more before the fall, and the bench measures `hold_ns` at each corner in its edge run: the bench SPAD's avalanche length (trigger to its state below one half) less the time from the VDDH/2 crossing of `nrech_h` to the fired cathode leaving its floor by 20 mV. Run on the saved edge decks of the model bench, this gave 0.456 ns at typ and 0.469 ns at fast, so at fast it sits up to 0.12 ns short of the swept boundary. With the measured value the typ run agrees (23 events from both).
