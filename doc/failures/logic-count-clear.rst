Counters cleared before the division
====================================

The first version released and asserted the counters' asynchronous clear from
the synchronized window flag in the same tick that requested the division, so
the clear rose before the division read the counts and every code came out as
8191. The clear now waits for both stages of that synchronizer to be low and
for the division to finish.
