Ideal integrators in the model's modal form
===========================================

Seen in the model's pytest case for ideal integrators: with an op-amp gain of 1e12 and a gain-bandwidth
product of 1e18 Hz, the limit-cycle period jittered by 0.1 ns from cycle to cycle and f0 came out
0.03 % above 1/(4 Vh R4 C2/0.8 V).

Cause. The model solves the loop in the eigenvectors of its state matrix. The op-amp's entry
2 pi GBW is then 1e13 times larger than the integrators' 1/(R C), and the eigen-decomposition loses the
slow modes to rounding.

Fix. The ideal case uses a gain of 1e9 and a gain-bandwidth product of 1e13 Hz. The period then matches
the formula within 1e-7, and the pytest cases hold f0 to 1e-4 of it.
