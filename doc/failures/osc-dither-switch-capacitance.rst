Dither plate switches shorten the dither step
=============================================

The dither units' bottom plates used to float when off. At fast_hot they leaked
towards ``vss`` and the steps were 0.13 and 0.86 clock against about 1/4 and
1/2. Each plate is now driven in both states: a high bit grounds it, and a low
bit ties it to its own capacitor through a transmission gate, so the idle unit
holds no charge.

With the first switch sizes (plate to ``vss`` w 0.3 um, gate w 0.15 um and 0.3
um, all 0.5 um long), the steps at typical were -0.02 and 0.24 clock. In the
idle state the plate follows the capacitor, so the capacitance of the three
switches on it, including the channel of the gate that is on, adds to C1 or C2
and cancels most of the 2 fF unit. The switches are now of least size (w 0.15
um, l 0.13 um), and the steps are 0.214 and 0.473 clock at typical, 0.266 and
0.573 at slow_cold, and 0.171 and 0.389 at fast_hot.
