# ARCIF design failures

Each entry is a failure met while designing, with its cause and the fix now in the design.

## 1. Manual gain never applied when hold followed reset
The wake-up bench set manual code 6 and then switched to hold 300 ns after reset. The gain stayed at
code 0, because the 32-cycle blanking that follows reset froze the manual gain load as well as the loop.
The manual code is now taken whenever power-down is not flagged, and only the auto loop waits for
the end of blanking.
