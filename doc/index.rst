lull-sizer user guide
=====================

lull-sizer sizes the switched-capacitor mid-rail converter ``lull_midrail`` and the three-level leg ``lull_leg3`` of the output cell ``lull_out3`` in SKY130 at 3.3 V, and checks every prediction against testbenches on the extracted layout. The commands to build, test and sign off the design are described in the ``README.md`` at the root of the repository.

.. toctree::
   :maxdepth: 1
   :glob:

   *
