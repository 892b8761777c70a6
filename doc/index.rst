==========
surebridge
==========

surebridge draws SKY130 analog layout primitives with klayout.db and builds
analog blocks from them, up to a duty-cycled chopper instrumentation
amplifier for resistive bridges. These pages are the user guide.

.. toctree::
   :maxdepth: 2

   primitives
   ota
   ccia_plan
   design_review
