receivercells
=============

.. toctree::
   :maxdepth: 1

   primitives
   gmid
   ask_demodulator
   design_review
   reports/crossings
