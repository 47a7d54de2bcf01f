# Loop operating point fails at ff

At ff (-40 °C, 1.89 V) the operating point of the whole loop fails dynamic gmin stepping, true gmin stepping and source stepping. ngspice then falls back to its pseudo-transient operating point, which had not finished after 45 minutes, so the loop bench runs into its time limit at ff.

Raising the iteration limits (itl1 2000, itl6 500) with 50 gmin steps let the pseudo-transient finish within a minute at ff, but at tt the operating point then converged straight to a state in which the held loop ran 100 MHz below the preset, possibly because the constant-gm bias started from its zero-current state (not checked). That change was withdrawn. The fix belongs in the bias cell's start-up and in a deterministic start of the loop deck, and is open for the corners work.
