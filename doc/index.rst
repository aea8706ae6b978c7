receivercells
=============

.. toctree::
   :maxdepth: 1

   primitives
   gmid
   design_review
