# Model refused its own dead time when the lines came back late

The first model bench run at fast with the planted `ipu` mirror slip stopped without a figure: the lines took 54.5 ns to rise, so the model's lone avalanche went through a retry pulse, and `dead_time` refused any lone avalanche with more than one recharge pulse. A planted fault that only crashes the bench catches nothing. The model now takes a lone avalanche's dead time from its one event, its first pulse's fall and its last pulse's rise, and a test covers a lone avalanche with a retry. The rerun at typ with the slip gave 90.2 ns and the clean-clone `.ci/run` 86.2 to 94.3 ns over the three corners.
