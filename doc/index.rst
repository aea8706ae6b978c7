receivercells
=============

.. toctree::
   :maxdepth: 1

   primitives
   design_review
