Lock check blind to a slow drift
================================

The core benches took an oscillator as locked when it rose exactly once in
each of the last five REF periods of a 6 us run. Past the late edge of the
lock window, an oscillator falls behind REF by only a few ns a period, so it
needs over a hundred periods to lose a whole one. The lock-point runs at
-40 mV with 30 trim steps on A reported ``locked 1`` at typical and at
slow_cold, while A's lag behind REF grew by 4.0 ns and 2.7 ns every period.
The count could not tell the edge of the window from its middle.

Each core run now also prints the lag drift, which is how far A's and B's
mean periods over the last five REF periods differ from REF's. Inside the
window the lag settles within a few periods and the drift is under 0.02 ns.
``core_run.holds_lock`` takes a run as locked when its drift is at most 0.05
ns a period, and judges a drift between 0.05 and 1 ns a period on a run of
twice the length, because close to the edge the lag settles slowly. A first
limit of 0.1 ns let through B with 27 trim steps at fast_hot, whose lag moved
by a steady 0.09 to 0.1 ns a period over 12 us. The
offset bench's edge check and the window search of doc/lock_window.rst use it.
