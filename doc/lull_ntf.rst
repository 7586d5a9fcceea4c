Modulator loop and bitstream (lull::ntf)
========================================

The output cell is driven by a second-order continuous-time sigma-delta modulator with a three-level quantizer and a non-return-to-zero feedback pulse one bit period T long. ``lull::ntf`` maps its state equations to discrete time, prints the loop filter H(z) and the noise transfer function NTF(z) = 1/(1 + H(z)), runs the modulator on a test tone and writes the three-level bitstream that drives every SNDR testbench. It stops with an error when the ideal in-band SQNR of the file it wrote is below 66 dB.

Using the package
-----------------

The package is in ``tcl/lull`` of the repository. You load it the same way in tclsh, in Magic 8.3 and in xschem, by adding the ``tcl`` folder to the package path::

   lappend auto_path /path/to/lull-sizer/tcl
   package require lull
   lull::ntf -order 2 -a0 0.5 -a1 0.5

From the shell, ``tclsh tcl/run.tcl ntf -order 2 -a0 0.5 -a1 0.5`` runs the same command and exits non-zero when it fails. ``make ntf`` writes the short record and then the pinned record, each with its UP and DN sources, into ``build/lull``.

The call above prints::

   lull::ntf  order 2, a0 0.5, a1 0.5, architecture form
     H(z)    num  +0.5 z -0.25                 den  +1 z^2 -2 z +1
     NTF(z)  num  +1 z^2 -2 z +1               den  +1 z^2 -1.5 z +0.75
     NTF pole radius 0.8660
     record  build/lull/bits_65536.txt, 65536 bits, 23 cycles at 990.5 Hz, amplitude 0.5, bit rate 2.8224e+06 Hz
     ideal SQNR 20 Hz to 20 kHz  71.11 dB (at least 66 dB)

and returns the same figures as a dict (keys ``h``, ``ntf``, ``pole_radius``, ``record`` and ``sources``). Coefficients are listed from the highest power of z down.

State equations
---------------

With x2 at the quantizer, u the input and y the quantizer output, the loop is

.. math::

   \frac{dx_1}{dt} = \frac{a_0 a_1}{T}(u - y), \qquad
   \frac{dx_2}{dt} = \frac{x_1}{T} - \frac{a_1 - a_0 a_1/2}{T}\, y

The direct term a1 − a0·a1/2 in the second integrator is what makes the continuous-time loop equal to the discrete prototype a1/(z − 1) + a0·a1/(z − 1)².

Mapping to discrete time
------------------------

Within one bit both y and the input sample are constant, so the state equations can be solved exactly over a bit. Take T as the unit of time and write the equations as dx/dt = A·x + bu·u + by·y. The exponential of the bordered matrix

.. math::

   \Phi = \exp\begin{pmatrix} A & b_u & b_y \\ 0 & 0 & 0 \\ 0 & 0 & 0 \end{pmatrix}

contains the transition matrix Ad = e^A in its upper left block, and in its last two columns the exact integrals Bu and By of e^(Aτ) times each input over one bit. The quantizer samples x2 at the start of each bit, so H(z) = −C·(zI − Ad)⁻¹·By with C = (0 1). ``lull::ntf`` computes the exponential by scaling and squaring of its Taylor series and the polynomials of (zI − Ad)⁻¹ by the Faddeev–LeVerrier recursion, so no bilinear or other approximation enters.

For the equations above the state matrix is nilpotent, and the mapping can be done by hand:

.. math::

   A_d = \begin{pmatrix} 1 & 0 \\ 1 & 1 \end{pmatrix}, \qquad
   \int_0^1 e^{A\tau} d\tau = \begin{pmatrix} 1 & 0 \\ 1/2 & 1 \end{pmatrix}, \qquad
   B_y = -\begin{pmatrix} a_0 a_1 \\ a_1 \end{pmatrix}

.. math::

   H(z) = \frac{a_1 (z - 1) + a_0 a_1}{(z - 1)^2}
        = \frac{a_1}{z - 1} + \frac{a_0 a_1}{(z - 1)^2}

For a0 = a1 = 0.5 this gives H(z) = (2z − 1)/(4(z − 1)²) and NTF(z) = (z − 1)²/(z² − 1.5z + 0.75), with both NTF poles at a radius of 0.866.

The dissertation form
---------------------

The class-D sigma-delta dissertation (chapter II, section "Effect of Loop-delay", equation 2.15) prints the same loop without leakage or delay as

.. math::

   \frac{dw}{dt} = u - a_1 y, \qquad \frac{dx}{dt} = w - a_0 y

with x at the quantizer, and states the discrete prototype (2z − 1)/(4(z − 1)²) in its equation 2.17. Taken with a0 and a1 as plain feedback gains and the same pulse, these equations give By = −(a1, a0 + a1/2) and

.. math::

   H(z) = \frac{(a_0 + a_1/2)\, z - a_0 + a_1/2}{(z - 1)^2}

which is (3z − 1)/(4(z − 1)²) for a0 = a1 = 0.5, with NTF(z) = (z − 1)²/(z² − 1.25z + 0.75). Written as a1/(z − 1)² + (a0 + a1/2)/(z − 1), it differs from the prototype in two terms. The double integration carries a1 where the prototype has a0·a1, because the gains enter as plain feedback gains, and the rectangular pulse adds a half-bit term a1/2 through the first integrator, which the direct term of the state equations above cancels. You can print this form with ``-form dissertation``. Its input enters the first integrator with gain 1 against a feedback gain a1, so its signal gain is 1/a1 = 2, and the −6 dBFS tone asks for the whole range of the quantizer. The pinned record then gives 44.16 dB and the command stops. Run with ``-record 0`` to see only the coefficients (the same tone at amplitude 0.25 gives 75.67 dB, ``tclsh tcl/run.tcl ntf -order 2 -a0 0.5 -a1 0.5 -form dissertation -amplitude 0.25``).

Bitstream
---------

The modulator is run in the discrete form above, with the input sample u[n] = A·sin(2π·c·n/N) held over bit n. The quantizer has the levels −1, 0 and +1 (full scale 1) and its thresholds at ±0.5. The bit rate is a quarter of the converter clock, 2.8224 MHz for an 11.2896 MHz CLK.

The ideal SQNR is computed from the file as written, by an FFT of the whole record without a window. The signal is the tone's bin, and the noise is every other bin from 20 Hz to 20 kHz. The figure depends on the tone and the record length, because the harmonics of the quantization error can land where the NTF suppresses little, so the records are fixed:

.. list-table::
   :header-rows: 1

   * - record
     - tone
     - ideal SQNR
     - use
   * - 65 536 bits, 23 cycles
     - 990.5 Hz
     - 71.11 dB
     - the ``sndr`` row (short form and post script)
   * - 8192 bits, 3 cycles
     - 1033.6 Hz
     - 71.46 dB
     - the full-transient comparison outside CI
   * - 4096 bits, 1 cycle
     - 689.1 Hz
     - 71.17 dB
     - a shorter choice for the full transient
   * - 65 536 bits, 137 cycles
     - 5.9 kHz
     - 58.75 dB
     - none, the command stops

The figures were printed by ``make ntf``, by ``tclsh tcl/run.tcl ntf -order 2 -a0 0.5 -a1 0.5 -bits 4096 -cycles 1`` and by the unit tests ntf-3.1 to ntf-3.3 at the commit that added this chapter. Test ntf-3.2 computes the SQNR of the short record a second time with a direct DFT written in Tcl and finds it within 0.001 dB of the FFT figure. The record is written under a hidden name and renamed only when its SQNR passes, so a record below 66 dB never reaches the testbenches.

Each record file starts with three comment lines (``#``) that give the loop, the tone and the bit rate, and holds one level per line after them.

UP and DN sources
-----------------

With ``-sources 1`` the command also writes ``updn_N.spice``, a subcircuit for the testbenches:

.. list-table::
   :header-rows: 1

   * - port
     - meaning
   * - UP
     - at VH during a +1 bit, otherwise at VL
   * - DN
     - at VH during a −1 bit, otherwise at VL
   * - VH
     - high level, connect to VDD
   * - VL
     - low level, connect to VSS

Each bit starts on the rising CLK edge that opens every fourth converter period, the first at ``-tclk0``, and its edges take ``-trise``. The subcircuit holds two piecewise-linear sources and two behavioural sources, so it belongs to the testbench and never to a cell. Test ntf-6.2 reads the sources back through ngspice and finds the level of the record in the middle of each of the first 100 bits.

Options
-------

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``-order``
     - required
     - order of the loop, only 2
   * - ``-a0``, ``-a1``
     - required
     - loop gains, positive
   * - ``-form``
     - ``architecture``
     - ``architecture`` or ``dissertation``
   * - ``-record``
     - 1
     - run the modulator and write the record
   * - ``-bits``, ``-cycles``
     - 65536, 23
     - record length and tone cycles, prime to each other
   * - ``-amplitude``
     - 0.5
     - tone amplitude as a fraction of full scale (0.5 is −6.02 dBFS)
   * - ``-fclk``
     - 11.2896meg
     - converter clock, four periods per bit
   * - ``-tclk0``, ``-trise``
     - 0, 0.2n
     - time of the first bit edge and edge time of the sources
   * - ``-sources``
     - 0
     - also write the UP and DN sources
   * - ``-dir``
     - ``build/lull``
     - output folder

Numbers take the SPICE scale suffixes (``meg``, ``n`` and so on).

Output files
------------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``ntf.json``
     - gains, form, H(z), NTF(z), pole radius and the record of the last call
   * - ``bits_N.txt``
     - the N-bit record
   * - ``updn_N.spice``
     - UP and DN sources of the N-bit record

Errors
------

The command checks every option before it writes anything, and it stops with an error that names the option for a missing option, an option without a value, an unknown option, a value that is not a finite number, an order other than 2, a gain that is not positive, a tone outside 20 Hz to 20 kHz or with cycles not prime to the record length, an amplitude outside 0 to 1, and an edge time that is zero or half a bit or longer (ngspice misreads a PWL step with two equal times). It also stops when the gains are so large that the state matrix overflows. It stops before the modulator runs when an NTF pole lies on or outside the unit circle (for example a0 = 0.5 and a1 = 3, radius 1.366, or a0 = 1.01 and a1 = 0.5). It stops without keeping the record when the modulator overloads, when the SQNR script cannot run or prints something it cannot read, and when the SQNR is below 66 dB.
