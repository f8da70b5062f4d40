# startup: measurement failed on a repeated time point

The start-up measurement failed at ff_cold, seed 1, with "time must rise". We had dropped
`linearize` from the deck to keep the simulator's own steps, but ngspice writes the same time
twice at some breakpoints, and the window measures need rising time. The deck linearizes again
(200 ns grid, the step limit of the run), which the offset and ripple figures were first checked on.
