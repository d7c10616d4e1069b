Phase-domain model
==================

The model (NumPy and SciPy) is not built yet; its rows stand in ``signoff/pending``.
It will read only what the block benches measure at the same corner.

Ring phase noise from the ISF
-----------------------------

A white noise current of one-sided density ``S`` (A²/Hz, as ``.noise`` reports it)
injected at a node whose impulse sensitivity function has rms value ``Γrms`` makes
the phase a random walk. With ``q_max`` the node's maximum charge swing, the
single-sideband phase noise at offset ``Δf`` (in Hz) is

.. math::

   \mathcal{L}(\Delta f) = \frac{S \, \Gamma_{rms}^2}{2 \, q_{max}^2 \, (2\pi\Delta f)^2}

summed over every source. Writing ``4 q_max² Δf²`` in the denominator, with ``Δf`` in
Hz, reads 13 dB high, and reading ``Δf`` as an angular frequency in that form reads
3 dB low. The model's test therefore checks the absolute level against a simulated
random walk driven by a white current of known density, besides the 1/f³ corner ratio.

The 1/f³ corner is the device flicker corner times ``c0² / (2 Γrms²)``, where ``c0``
is the Fourier coefficient of the ISF, twice its mean (Hajimiri and Lee, A General
Theory of Phase Noise in Electrical Oscillators, section IV). The known case: a 1 MHz
device corner with ``Γrms = 0.5`` gives about 320 kHz at ``c0 = 0.4`` and about
3.2 kHz at ``c0 = 0.04``.
