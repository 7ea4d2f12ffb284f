====================
Stick diagram format
====================

1. Design
=========

The layout of every utd_sc cell is drawn as a stick diagram in
``cells/CELL/CELL.stick``. The file holds a short header and two character grids
of equal size. The base grid holds diffusion, gates and poly. The back grid holds
li1, mcon and met1 above them and the supply rails. Rows and columns of the grids
are virtual grid lines, not distances.

The converter in ``src/utd/stick/`` reads the file and the rule table
``tech/rules.toml``. It places every column and row at the least pitch that the
rule table allows, draws each element to the sizes of that table, checks the
spacings between everything it has drawn and writes a Magic layout in sky130A's
own layer names. ``make mag`` runs it for every cell as follows::

   python -m utd.stick cells/CELL/CELL.stick -o build/mag/CELL.mag

Nothing is edited by hand afterwards. The written layout is judged by sign-off's
drc, lvs, abutment and lef checks.

2. Header
=========

The file is read line by line. Outside the grids a ``#`` starts a comment that runs
to the end of the line, and blank lines are ignored. The header lines below may
come in any order, before or after the grids.

.. list-table::
   :header-rows: 1
   :widths: 12 32 56

   * - Keyword
     - Form
     - Meaning
   * - ``cell``
     - ``cell NAME``
     - Cell name, a letter or underscore followed by letters, digits and
       underscores. The output file must be called ``NAME.mag``. Required.
   * - ``height``
     - ``height 1`` or ``height 2``
     - Rows of the template. Height 1 is 2.72 um on the kit's ``unithd`` site,
       height 2 is 5.44 um on the library's ``utd_dbl`` site. Required.
   * - ``sites``
     - ``sites N``
     - Width in sites of 0.46 um. Required.
   * - ``param``
     - ``param NAME VALUE``
     - A number that width and length expressions may use. A parameter given
       twice keeps its last value.
   * - ``device``
     - ``device LETTER KIND WIDTH LENGTH``
     - One transistor. LETTER is one capital letter, used for its gates in the base
       grid. WIDTH is the total over all fingers and LENGTH the gate length, both
       in um.
   * - ``pin``
     - ``pin LETTER NAME DIRECTION [USE]``
     - One signal port. LETTER is one capital letter, placed in the back grid.
       DIRECTION is ``input``, ``output`` or ``inout``, and USE is ``signal``
       (the default) or ``clock``.

``cell``, ``height`` and ``sites`` are given once each. Device letters and pin
letters are read separately, so one letter may name both a device and a pin.

KIND is one of the two kit devices below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Kit device
     - Diffusion
     - Magic device type
   * - ``nfet_01v8``
     - n
     - ``scnmos``
   * - ``pfet_01v8_hvt``
     - p
     - ``scpmoshvt``

WIDTH and LENGTH are arithmetic expressions of numbers and parameter names with
``+``, ``-``, ``*``, ``/`` and parentheses, written without spaces (for example
``0.42*k``). They are evaluated after the overrides of section 9. A length must be
a multiple of 10 nm, because the gate is centred on its grid point, and at least
poly.1a.

The supplies VPWR, VGND, VPB and VNB are implicit and cannot be declared as pins.
The ports are numbered in the order of the ``pin`` lines, followed by VPWR, VGND,
VPB and VNB.

3. Grids
========

A grid begins with a line that holds only ``base`` or ``back``. It ends at the
first blank line after its first row, or where the other grid begins. Each grid is
given once. A whole-line comment may stand between its rows, but a comment cannot
follow a row on the same line. Every row holds
one character per column, separated by white space. Only the order of the
characters counts, so alignment serves the reader. All rows of both grids have the
same number of columns, and the two grids have the same number of rows. A base
character and the back character at the same row and column describe one grid
point.

The base grid uses the characters below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Character
     - Element
     - Joins its neighbours
   * - ``n``, ``p``
     - n or p diffusion without a contact
     - diffusion to the left and right
   * - device letter
     - one gate (finger) of that device
     - diffusion to the left and right, poly up and down
   * - ``c``
     - diffusion contact, with licon and li1
     - diffusion to the left and right, li1 in the directions of the back
       character above it
   * - ``o``
     - poly contact, with licon and li1
     - poly and li1 in all four directions
   * - ``g``
     - poly
     - poly in all four directions
   * - ``.``
     - nothing
     -

The back grid uses the characters below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Character
     - Element
     - Joins its neighbours
   * - ``l``
     - li1
     - li1 in all four directions
   * - ``|``
     - li1
     - li1 up and down only
   * - ``m``
     - met1
     - met1 in all four directions
   * - ``-``
     - met1
     - met1 to the left and right only
   * - ``v``
     - mcon with li1 and met1
     - li1 and met1 in all four directions
   * - ``+``
     - li1 and met1 crossing without contact
     - li1 up and down, met1 to the left and right
   * - ``x``
     - li1 and met1 crossing without contact
     - li1 to the left and right, met1 up and down
   * - ``=``
     - supply rail, filling a rail row
     - li1 and met1 in all four directions
   * - pin letter
     - li1 labelled with the pin's name
     - li1 in all four directions
   * - ``.``
     - nothing
     -

Every ``c`` and ``o`` needs li1 above it, that is a back character that carries
li1 (``l``, ``|``, ``v``, ``+``, ``x`` or a pin letter).

4. Connection
=============

Two neighbouring grid points are joined on a layer when both carry that layer and
both connect in the direction between them. Points that touch only at a corner are
not joined. The nets of the cell are the joined groups of each layer. Layers meet
only at a ``c`` (diffusion to li1), an ``o`` (poly to li1), a ``v`` (li1 to met1)
and in the rails, which carry an mcon in every site. A ``+`` or ``x`` carries li1
and met1 across each other without contact.

At a ``c`` the li1 joins only in the directions of the back character above it, so
a ``|`` over a ``c`` joins up and down. At an ``o`` the li1 joins in all four
directions whatever the back character is. Poly leaves a gate only up or down, so
gates in different columns are strapped through ``g`` or ``o`` points in a row of
their own.

Diffusion joins only along a row. A diffusion run is an unbroken sequence of
``n``, ``p``, ``c`` and gate points in one row. A run must begin and end with a
``c``, must be all n or all p, and must have ``n``, ``p`` or ``c`` between any
two gates. Two runs are not joined, even in neighbouring rows, so the source or
drain of one run reaches another run through li1 or met1.

A back row made only of ``=`` is a rail row. The first and last rows of the grid
are rails, and a cell of height h has h + 1 rail rows, so the grid of a
double-height cell has three. The base grid is empty on a rail row. The rails
alternate from the bottom of the cell, VGND first, so a double-height cell has
VGND at the bottom and top and VPWR in the middle. A rail point carries li1 and
met1 joined in all four directions, so any li1 or met1 point directly above or
below a rail that connects up or down joins that rail. For li1 these are ``l``,
``|``, ``+``, ``v`` and pin letters, and for met1 ``m``, ``x`` and ``v``. A
supply net is whatever li1 or met1 is joined to a rail in this way.

5. Devices and folding
======================

A device drawn at N gate points becomes N fingers in parallel, each with the
device's length and a width of WIDTH / N rounded down to the 5 nm grid. The
fingers may lie in one run or in several. Sign-off's LVS merges parallel fingers,
so the schematic keeps one device of the full width. Each finger must be at least
difftap.1 (0.15 um) wide.

The diffusion at an ``n``, ``p`` or ``c`` point is as high as the wider of the
fingers beside it, or as the widest finger of its run where no finger is beside it.
At a ``c`` it must be at least 0.29 um high, because the licon of 0.17 um needs
licon.5c (0.06 um) of diffusion above and below it.

6. Example
==========

The file below is ``cells/utd_dbuf_tw_1/utd_dbuf_tw_1.stick`` without its banner,
the twin footed domino buffer. It is one row high and 11 sites (5.06 um) wide. Its parameters carry
the names that the cell's Hdl21 module takes (``k``, ``twin_w``, ``keeper_l`` and
``pullup_w``), so a variant takes the same overrides in both sources::

   cell     utd_dbuf_tw_1
   height   1
   sites    11

   param    k          1.25
   param    twin_w     0.42
   param    keeper_l   1.0
   param    pullup_w   3.0

   #        letter  kit device      width      length
   device   P       pfet_01v8_hvt   0.42       0.15        # precharge
   device   K       pfet_01v8_hvt   0.42       keeper_l    # keeper
   device   U       pfet_01v8_hvt   pullup_w   0.15        # output pull-up, four fingers
   device   D       nfet_01v8       0.42       0.15        # output pull-down
   device   F       nfet_01v8       0.42*k     0.15        # foot
   device   A       nfet_01v8       0.42*k     0.15        # input
   device   T       nfet_01v8       twin_w     0.15        # twin of A

   pin      C       CLK    input    clock
   pin      A       A      input
   pin      Z       Z      output

   base
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .
   c  K  c  P  c  U  c  U  c  U  c  U  c  .  .  .
   .  o  .  g  .  g  .  g  .  g  .  g  .  .  .  .
   .  .  .  g  .  g  g  g  o  g  g  g  .  .  .  .
   .  .  .  o  .  g  .  .  .  .  .  g  .  o  .  .
   .  .  .  g  .  g  .  .  .  .  .  g  .  g  .  .
   .  .  c  F  c  D  c  .  .  .  c  T  c  A  n  c
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .

   back
   =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =
   l  .  .  .  l  .  .  .  l  .  .  .  l  .  .  .
   |  v  +  -  +  -  v  -  +  -  v  .  |  .  .  .
   .  l  |  .  .  .  |  .  .  .  .  .  .  .  .  .
   .  .  v  -  -  -  +  -  v  -  -  -  -  -  -  v
   .  .  .  C  .  .  Z  .  .  .  l  l  l  A  .  |
   .  .  .  .  .  .  |  .  .  .  |  .  .  .  .  |
   .  .  v  -  +  -  +  -  -  -  +  -  v  .  .  |
   .  .  .  .  l  .  .  .  .  .  .  .  .  .  .  .
   =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =

The grid rows map to the cell as listed below, counted from the top. Columns are
counted from 0 at the left. The heights are those at which the present rule table
places the rows.

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Row
     - y (um)
     - Contents
   * - 0
     - 2.72
     - VPWR rail.
   * - 1
     - 2.715
     - li1 straps (``l``) in columns 0, 4, 8 and 12, which join the source
       contacts of the P row below to VPWR.
   * - 2
     - 2.11
     - P row. One p run from column 0 to 12 holds the keeper K, the precharge
       device P and the output pull-up U, drawn at four gates and so folded into
       four fingers of 0.75 um. The contacts at columns 0, 4, 8 and 12 are VPWR.
       The contact at column 2 is X, the drain of K and P, and leaves downward in
       li1 under a ``+``. The contacts at columns 6 and 10 are Z and each has a
       ``v`` onto the first met1 track. That track runs from column 1 to 10 and
       ends on a ``v`` above the keeper, from which li1 runs down to the keeper's
       gate contact, so the keeper is gated by Z.
   * - 3
     - 1.41
     - Poly contact row of the keeper (``o`` in column 1). The poly of P (column
       3) and of the four U fingers runs down, and so does the li1 of X (column 2)
       and of Z (column 6).
   * - 4
     - 1.405
     - Poly strap ``g g g o g g g`` from column 5 to 11, which joins the U
       fingers, the gate of D (column 5) and the gate of T (column 11) to one
       poly contact in column 8. The second met1 track is X. It has a ``v`` on the
       li1 from the P row's X contact (column 2), on the poly contact (column 8)
       and on the li1 down to A's drain (column 15). Z's li1 crosses it at column 6.
   * - 5
     - 1.065
     - Poly contact row of the inputs. The ``o`` in column 3 carries the poly
       shared by P and F and is labelled C (CLK). The ``o`` in column 13 is A's
       gate and is labelled A. The Z label lies on Z's li1 in column 6. The li1
       ``l l l`` in columns 10 to 12 joins the twin's drain to A.
   * - 6
     - 0.94
     - Poly of P and F, D, T and A, and the li1 of Z, of the twin's drain and of
       X, continue down.
   * - 7
     - 0.525
     - N row with two n runs. F and D (columns 2 to 6) share the VGND contact in
       column 4, and D's drain in column 6 is Z. T and A (columns 10 to 15) share
       the contact in column 12, which is the foot node F. The twin's drain in
       column 10 is A, and A's drain in column 15 is X. The ``n`` in column 14 is
       plain diffusion. The third met1 track joins F's drain (column 2) to the
       shared contact in column 12. It crosses the li1 of VGND (column 4), Z
       (column 6) and the twin's drain (column 10).
   * - 8
     - 0.005
     - li1 strap in column 4 from the F and D source to VGND.
   * - 9
     - 0
     - VGND rail.

The twin T is therefore gated by X, with its drain on A and its source on the foot
node, as in the Hdl21 module. Rows 8 up to 3 are packed upward from VGND, and rows
2 and 1, from the P row on, are pulled toward VPWR (section 7). Rows 3 and 4 and
the straps of rows 1 and 8 lie only 5 nm from their neighbours, because no rule
holds them further apart. The P row rises until its poly ends 0.105 um below the
VPWR edge, so its 0.75 um fingers span 1.735 to 2.485 um, inside the n-well from
1.305 um.

7. Placement
============

Columns are placed from left to right. Each column goes to the least x at which
every shape of the column keeps the spacing of section 8 to every shape of the
earlier columns in the same row, keeps its edge margin from the cell's left edge
and lies at least 5 nm right of the column before. Shapes are compared only where
they overlap in y within the spacing. One x serves all rows, so the most crowded
row sets each column. The edge margins below are half the layer's spacing rule,
rounded up to 5 nm, so that abutted cells keep the full spacing. The width used,
with the right margin, must fit in the given sites, and the columns are then
centred in the cell.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layer
     - From rule
     - Edge margin (um)
   * - Diffusion
     - difftap.3
     - 0.135
   * - Poly
     - poly.2
     - 0.105
   * - li1
     - li.3
     - 0.085
   * - met1
     - m1.2
     - 0.07
   * - Diffusion licon
     - licon.2
     - 0.085
   * - Poly licon
     - licon.15 + npc.2 / 2
     - 0.235
   * - mcon
     - ct.2
     - 0.095

The rails lie at multiples of 2.72 um with the bottom rail at y = 0. The rows
between two rails are placed in a frame measured from the VGND rail of that band.
In a double-height cell the upper band is mirrored, with VGND at its top. Rows are
first placed from the VGND rail toward VPWR. Each goes to the least distance from
every row below it, rail included, at which shapes that overlap in x keep their
spacing. A row's shapes include the wires between its points. Diffusion, poly and
licon also keep their edge margin from the band's edges, which are the centre
lines of its rails, so that mirrored rows abut cleanly. A row with p diffusion is
raised further until its p diffusion lies difftap.8 (0.18 um) inside the n-well,
whose lower edge is 1.305 um from VGND. Then the rows from the row nearest VPWR
down to the first row that holds p diffusion are pulled toward VPWR as far as the
rows above them and the VPWR edge allow, so the p row sits under its rail and the
rows below it stay near VGND.

The n-well is drawn as listed below. An n diffusion must stay difftap.9 (0.34 um)
from it, and a p diffusion lies difftap.8 (0.18 um) inside it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Height
     - N-well (y, um)
     - P-well (y, um)
   * - 1
     - 1.305 to 2.91, and 0.19 beyond both sides
     - from the VGND rail's li1 edge (-0.085) to 1.305
   * - 2
     - 1.305 to 4.135, one band around the middle VPWR rail, and 0.19 beyond both
       sides
     - from -0.085 to 1.305, and from 4.135 to 5.525

After placement every pair of drawn shapes, wires included, is checked against the
spacings of section 8, every p diffusion against the n-well enclosure and every n
diffusion against the n-well spacing.

8. Drawn shapes
===============

Each element is drawn about its grid point to the sizes below, taken from
``tech/rules.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Element
     - Drawn
   * - Gate
     - Diffusion as wide as the gate length and as high as the finger width, and
       poly as wide as the gate length, extended by poly.8 (0.13 um) beyond the
       diffusion above and below.
   * - ``n``, ``p``
     - Diffusion at the height of section 5, drawn by the wires to its
       neighbours.
   * - ``c``
     - Diffusion 0.25 um wide (licon.1 with licon.5a on each side). A column of
       0.17 um licon cuts at a 0.34 um pitch (licon.1 plus licon.2), as many as fit
       with licon.5c to the diffusion's top and bottom, centred. li1 0.17 um wide
       over the cuts, extended by li.5 (0.08 um) beyond the first and last.
   * - ``o``
     - Poly pad 0.33 um along its poly (licon.8a) by 0.27 um across it
       (licon.8). The pad stands upright where the poly at the contact runs only
       up and down, and lies along the row otherwise. One 0.17 um licon, and li1
       0.33 um along the row by 0.17 um (li.5 along the row, large enough for
       li.6).
   * - ``g``
     - Poly as wide as the longer gate reached up or down its column, or poly.1a
       where none is reached, and poly.1a high.
   * - li1 point
     - A 0.17 um square (li.1), except over a ``c`` or ``o``, where the contact's
       li1 serves.
   * - ``v``
     - A 0.17 um mcon (ct.1) in a 0.29 um square met1 pad, which meets m1.5 on
       every side and the area rule m1.6.
   * - met1 point
     - A 0.14 um square (m1.1).
   * - Rail
     - met1 0.48 um high and li1 0.17 um high across the full cell width, with a
       0.17 um mcon at the centre of every site.
   * - Wire
     - Between two joined neighbours on a layer, a straight piece from one grid
       point to the other, as thick as the thinner of the two end shapes.

The spacings below are kept between shapes. Pairs not listed have no rule in the
converter.

.. list-table::
   :header-rows: 1
   :widths: 54 28 18

   * - Pair
     - Rule
     - Space (um)
   * - Diffusion, diffusion of another run
     - difftap.3
     - 0.27
   * - Poly, poly of another net
     - poly.2
     - 0.21
   * - Poly, diffusion, except a gate on its own run where the diffusion is no
       higher than the gate
     - poly.4
     - 0.075
   * - Diffusion licon, diffusion licon
     - licon.2
     - 0.17
   * - Poly licon, poly licon
     - 2 x licon.15 + npc.2
     - 0.47
   * - Diffusion licon, poly licon
     - licon.14
     - 0.19
   * - Diffusion licon, poly
     - licon.11
     - 0.055
   * - Poly licon, n diffusion
     - licon.14
     - 0.19
   * - Poly licon, p diffusion
     - licon.9 + psdm.5a
     - 0.235
   * - li1, li1 of another net
     - li.3
     - 0.17
   * - mcon, mcon
     - ct.2
     - 0.19
   * - met1, met1 of another net
     - m1.2
     - 0.14

Magic draws the npc layer around each poly contact itself. The spacing between
poly licons allows for that enclosure (licon.15) and the npc spacing. A poly licon
must stay licon.9 (0.11 um) from psdm, which encloses p diffusion by psdm.5a
(0.125 um), so it stays 0.235 um from p diffusion. Columns at either end
of a run are also held apart so that diffusion reaches poly.7 (0.25 um) beyond the
outer gates. The li1 under an mcon encloses it by ct.4, and the met1 pad by the
larger of m1.4 and m1.5, grown to the area m1.6.

9. Output and overrides
=======================

The command line takes the options below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Option
     - Meaning
   * - ``STICK``
     - The stick file.
   * - ``-o``, ``--output``
     - The .mag file to write. Its name must be the cell's name (or that given
       by ``--cell``) with ``.mag``.
   * - ``--rules``
     - The rule table, ``tech/rules.toml`` by default.
   * - ``--set NAME=VALUE``
     - Overrides one ``param`` before any width or length is evaluated. It may be
       repeated, and NAME must be a parameter of the file.
   * - ``--cell NAME``
     - Writes the layout as a variant cell called NAME.

A sizing variant is a named cell whose stick and Hdl21 module take the same
overrides. ``python -m utd.schematic.export`` takes ``--set`` with the same names.

The .mag file begins with a comment line naming the command and the stick file,
followed by ``magic``, ``tech sky130A``, ``magscale 1 2`` and ``timestamp 0``, so
the same stick and rule table always give the same file. Shapes are painted on a
5 nm grid and written as the Magic types below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Magic type
     - Painted where
   * - ``scnmos``, ``scpmoshvt``
     - poly crosses n or p diffusion
   * - ``ndiff``, ``pdiff``
     - other diffusion, outside contact cuts
   * - ``ndiffc``, ``pdiffc``
     - diffusion licon cuts
   * - ``poly``
     - other poly, outside poly contacts
   * - ``polycont``
     - poly licon
   * - ``locali``
     - li1 outside contacts and mcon
   * - ``viali``
     - mcon
   * - ``metal1``
     - met1 outside mcon
   * - ``nwell``, ``pwell``
     - the wells of section 7

The labels and ports are written as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Label
   * - Signal pins
     - A 0.17 um ``flabel`` on ``locali`` at every point where the pin's letter
       stands, with the pin's number, use and direction.
   * - VPWR, VGND
     - On every rail, a ``flabel`` on ``metal1`` near the left edge and an
       ``rlabel`` over the whole rail, use power or ground, bidirectional, with
       abutment.
   * - VPB
     - A ``flabel`` on ``nwell`` at every VPWR rail, bidirectional.
   * - VNB
     - A ``flabel`` on ``pwell`` at every VGND rail, bidirectional.

The properties below are written for Magic's LEF and GDS writers. The implant
bands span the full cell width, as in the kit's cells, so that the implants of
abutted cells merge. In a double-height cell the second row is mirrored about the
top rail.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Property
     - Value
   * - ``FIXED_BBOX``
     - The cell outline, 0 0 to width and height. Without it Magic sizes the LEF
       by the n-well and rails and the cell no longer fits its site.
   * - ``LEFclass``
     - ``CORE``
   * - ``LEFsite``
     - ``unithd`` for height 1, ``utd_dbl`` for height 2
   * - ``LEFsymmetry``
     - ``X Y``
   * - ``MASKHINTS_NSDM``
     - From 0.19 um below to 1.015 um above each VGND rail.
   * - ``MASKHINTS_PSDM``
     - From 1.355 um above each VGND rail to the VPWR rail. In a single-height
       cell it continues 0.19 um beyond VPWR.
   * - ``MASKHINTS_HVTP``
     - From 1.25 um above each VGND rail to the VPWR rail.

The file is first written as ``CELL.mag.part`` and renamed when it is complete.

10. Errors
==========

A file that cannot be converted stops the converter with the message
``FILE:LINE:COLUMN: text`` on standard error and exit status 1, and nothing is
written. LINE and COLUMN point at the offending keyword or grid character. A
missing header line or grid is reported at the file's last line. A row that cannot
be placed is reported at its first character in the base grid. A cell wider
than its sites is reported at the ``sites`` line. An unknown override and a pin
placed nowhere are reported at line 1, column 1. A rule table that lacks a rule,
holds an unknown one or gives a value off the 1 nm grid stops the converter with
the table's path and the rule's name. Errors of the command line itself (an override that is not
``NAME=NUMBER``, or an output file named after another cell) give the stick
file's path only. The errors are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Stage
     - Error
   * - Header
     - Unknown keyword. ``base`` or ``back`` not alone on its line, or given
       twice. ``cell``, ``height`` or ``sites`` missing, given twice or with more
       than one value. A cell name that is not an identifier. A height other than
       1 or 2, or a site count that is not a positive whole number. A ``param``,
       ``device`` or ``pin`` line with the wrong number of words. A parameter
       value that is not a number.
   * - Devices and pins
     - A letter that is not one capital letter. A device or pin declared twice, or
       a pin named after a supply. An unknown kit device, pin direction or use. An
       expression that is not plain arithmetic or names an unknown parameter. An
       override that names no parameter.
   * - Grids
     - A missing grid. A grid cell of more than one character. A character not
       allowed in its grid, such as a letter that is not a device in the base grid
       or not a pin in the back grid. Rows of unequal length, or grids of unequal
       size.
   * - Rails and points
     - An ``=`` outside a full rail row. Anything in the base grid on a rail row.
       The wrong number of rail rows, or a first or last row that is not a rail. A
       ``c`` or ``o`` with no li1 above it. A pin placed nowhere.
   * - Diffusion
     - A ``c`` with no diffusion or gate in its run. A run that mixes n and p,
       does not begin and end with a ``c``, or has two gates side by side.
   * - Sizes
     - A device drawn nowhere. A finger narrower than difftap.1. A length below
       poly.1a or not a multiple of 10 nm. A diffusion too low to enclose a
       contact.
   * - Placement
     - A cell wider than its sites. An n diffusion row that cannot stay 0.34 um
       below the n-well. A row that does not fit in the cell's height, with the
       shortfall.
   * - Final check
     - Two shapes closer than their spacing, with both layers, the gap and the
       rule. A p diffusion outside the n-well's enclosure, or an n diffusion too
       close to the n-well.

11. Limits
==========

The converter has the limits below.

* Only ``nfet_01v8`` and ``pfet_01v8_hvt`` are drawn, and only the layers up to
  met1. No taps are drawn, since the cells rely on the kit's
  ``sky130_fd_sc_hd__tapvpwrvgnd_1``.
* Diffusion runs only along a row and must begin and end with a contact. A run
  must also hold at least one gate.
* Poly leaves a gate only up or down.
* A diffusion contact is one column of cuts, and contacted diffusion is at least
  0.29 um high. The li1 pad of a poly contact lies along the row.
* A cell is one or two rows high. Its grid begins and ends with a rail row, and a
  double-height grid has three rail rows with VPWR in the middle.
* Every column has one x for all rows, and every row one y for all columns.
  Rows and columns that no rule holds apart may lie 5 nm apart.
* The converter keeps the spacings of its own table and the n-well rules, and
  draws every width and enclosure to the table. It is not a DRC. Sign-off's drc
  check judges the cell.
* A pin letter next to a rail joins that rail.
