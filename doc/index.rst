irlpi reference manual
======================

.. toctree::

   characterisation
   bus
   sweep
   network
   verification
   design_review
