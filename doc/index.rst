receivercells
=============

.. toctree::
   :maxdepth: 1

   primitives
   gmid
   ask_demodulator
   design_review
   reports/mc
   reports/offset_margin
   reports/i1_mismatch
   reports/prbs
   reports/crossings
   reports/weak_mirror
