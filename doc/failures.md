# Design failures

Each failure met while building Wakrel, with its cause and the fix that the design now carries.

## Benches

- The `ripple` bench wrote no data, so its post script found no file. Cause: the deck wrote `ripple_50mv` and `ripple_200mv`, while the script reads the same names with `.dat`. Fix: the deck names the files with their extension.
- The `iq` and `startup` benches printed their figures even when the regulator never started. Cause: `meas` prints its result as soon as it runs, ahead of the working-state guard. Fix: the figures come from vector expressions, echoed only inside the guard.
