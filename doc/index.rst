irlpi reference manual
======================

.. toctree::

   characterisation
   bus
   sweep
   verification
   design_review
