Switch phases
=============

The sequencer (``rtl/sequencer.sv``) raises one request per phase for the coming cycle of the
25-cycle frame. The non-overlap stage and the drivers (``rtl/nonoverlap.sv``,
``spice/drivers.spice``) turn each request into the gate signals below. A normal phase rises only
after every conflicting phase has fallen (the gap, at least 2 ns at every corner). An early copy
(suffix ``_e``) falls with the request itself, a few ns before the normal phases, so that the
bottom plates open first and each sample or share is defined at a constant node.

.. list-table::
   :header-rows: 1

   * - Gate signals
     - Connects
     - On in cycles
   * - ``smp``, ``smpb``
     - input gates, VINP to ``ap`` and VINN to ``an``
     - 0 to 3
   * - ``bjn_e``, ``bjnb_e``
     - C_IN bottom plates ``bp`` and ``bn`` joined, so only the differential charge is sampled
     - 0 to 3, early
   * - ``rst_e``
     - C_DAC precharge (``tp`` to VREFP, ``fp`` to VREFN, ``tn`` to VREFN, ``fn`` to VREFP) and the
       OTA inputs ``vgp``, ``vgn`` to VCMI
     - 0 to 3, early
   * - ``az``, ``azb``
     - OTA outputs to the auxiliary pair's storage capacitors (auto-zero)
     - 1 and 2
   * - ``zero``, ``zerob``
     - OTA outputs shorted (C_OUT reset)
     - 0 and 3
   * - ``str_e``
     - straight transfer, ``bp`` to ``vgp`` and ``bn`` to ``vgn``
     - 4, and each transfer (7 to 21, odd) whose bit is 0, early
   * - ``crs_e``
     - crossed transfer, ``bp`` to ``vgn`` and ``bn`` to ``vgp``
     - each transfer whose bit is 1, early
   * - ``avc``
     - input plates ``ap`` and ``an`` to VCMI during a transfer; C_IN holds only differential
       charge after the sample, so the input transfer uses the same gates
     - 4, and 7 to 21, odd
   * - ``clr``, ``clrb``
     - clear, ``ap`` to ``bp`` and ``an`` to ``bn``
     - 5
   * - ``bot_e``
     - C_IN bottom plates ``bp`` and ``bn`` to VCMI
     - 5, and each share (6 to 20, even), early
   * - ``shr``
     - share, C_DAC top plate ``tp`` to ``ap`` and ``tn`` to ``an``
     - 6 to 20, even
   * - ``fpl``
     - C_DAC far plates ``fp`` and ``fn`` to VCMI
     - with ``shr``, opening before it
   * - ``cma``, ``cmab``
     - CMFB capacitor set A refreshed, set B on the outputs
     - even cycles, and 0 to 4, so that no set swaps during the auto-zero
   * - ``cmb``, ``cmbb``
     - CMFB set B refreshed, set A on the outputs
     - odd cycles from 5
   * - ``pre``, ``preb``
     - comparator preamplifier enabled
     - 5, and 8 to 22, even
   * - ``strobe``
     - StrongARM latch fires
     - second half of each ``pre`` cycle

The decisions of cycles 5 and 8 to 20 set the bits of the transfers that follow, and the decision
of cycle 22 is the last bit. The code is loaded at the end of cycle 22 and ``valid`` is high in
cycle 23.
