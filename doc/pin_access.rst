Pin access
==========

Every signal pin of a di\_ cell is drawn on Metal1 so that the router can reach it with a Via1 centred on a crossing of the platform's Metal2 tracks, wherever the cell is placed. The tracks come from the platform's ``make_tracks.tcl``: Metal2 runs at a 0.42 um pitch in both directions from the origin. A row is nine Metal2 pitches tall, so every row sees the horizontal tracks at the same heights. A site is 0.48 um wide, so seven sites are eight Metal2 pitches, and a cell sees the vertical tracks at one of seven phases, 0.06 um apart, depending on its site and flip.

An access point is a track crossing on the pin where the Via1 landing fits inside the pin's Metal1 and the Via1's Metal2 pad keeps the Metal2 space from the cell's own Metal2 and from the Metal2 of its other pins. The landing is the 0.19 um cut with the 0.05 um endcap enclosure on two sides and 0.01 um on the other two (0.29 by 0.21 um, either way round). The pad has 0.05 um and 0.005 um (0.29 by 0.20 um), and the space is 0.21 um. Every rule value is read from the kit's DRC rule table and its maximal deck. A pin is served when it has at least one access point at each of the seven phases.

In practice a pin is served when it holds a horizontal Metal1 bar at least 0.65 um long, centred on a Metal2 track row, with no cell Metal2 within 0.21 um of the Via1 pad. A vertical pin strip 0.26 um wide meets the tracks at one phase in seven at best.

Running the check
-----------------

You run the check on the LEF views with::

    python -m layout.tracks views/lef/*.lef

It prints, for every signal pin, the number of access points at each phase, and the same for sg13g2_inv_1 and sg13g2_buf_1 for comparison. It exits with 1 when a pin of a di\_ cell has no access point at some phase, and with 2 when the tracks, the LEF or the kit rules cannot be read. ``tests/test_tracks.py`` runs it in ``make check``, and fails when a pin loses its access at some phase or when a pin listed in signoff/pending gains it.

Results
-------

The counts below are from ``python -m layout.tracks views/lef/*.lef`` on the committed views.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - fewest access points at a phase
     - most
   * - di_lsup_x1
     - A
     - 1
     - 2
   * - di_lsup_x1
     - Y
     - 1
     - 3
   * - di_lsup_x2
     - A
     - 1
     - 2
   * - di_lsup_x2
     - Y
     - 1
     - 4
   * - di_lsdn_x1
     - A
     - 1
     - 1
   * - di_lsdn_x1
     - Y
     - 2
     - 3
   * - di_lsdn_x2
     - A
     - 1
     - 1
   * - di_lsdn_x2
     - Y
     - 2
     - 8
   * - di_iso_lo_x1
     - A
     - 3
     - 7
   * - di_iso_lo_x1
     - ISO_N
     - 1
     - 2
   * - di_iso_lo_x1
     - Y
     - 1
     - 7
   * - di_iso_latch_x1
     - A
     - 5
     - 10
   * - di_iso_latch_x1
     - ISO_N
     - 1
     - 2
   * - di_iso_latch_x1
     - Y
     - 1
     - 7
   * - di_iso_hi_x1
     - A
     - 2
     - 7
   * - di_iso_hi_x1
     - ISO_N
     - 1
     - 2
   * - di_iso_hi_x1
     - Y
     - 1
     - 7
   * - sg13g2_inv_1
     - A
     - 0
     - 1
   * - sg13g2_inv_1
     - Y
     - 0
     - 6
   * - sg13g2_buf_1
     - A
     - 0
     - 1
   * - sg13g2_buf_1
     - X
     - 0
     - 3

Every pin of the seven di\_ cells is served at every phase. The kit's own cells serve their pins at two or three phases of seven, and the router reaches them at the others off the track crossings. The bars cost area in the isolation cells (two sites each, see their datasheets), and the falling edge of di_lsdn_x1 at tt is 16 ps slower with its Y bar than without it.
