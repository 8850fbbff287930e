Transconductance low from follower body effect
==============================================

The first transconductor gave G = 7.6 uS instead of 10 uS at typ. The input
followers had their bulk on ``vdda``, so their threshold moved with the source
and each follower passed only about 0.75 of its input to R_G.

Each follower now has its body tied to its own source (``sa``, ``sb``, ``sr``),
which needs a separate n-well for each follower in the layout. G is 9.97 uS at
typ after the change, and G times R_B is 1.249.
