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
double-height cell has three. The base grid is empty on the outer rail rows. The
rails alternate from the bottom of the cell, VGND first, so a double-height cell has
VGND at the bottom and top and VPWR in the middle. A rail point carries li1 and
met1 joined in all four directions, so any li1 or met1 point directly above or
below a rail that connects up or down joins that rail. For li1 these are ``l``,
``|``, ``+``, ``v`` and pin letters, and for met1 ``m``, ``x`` and ``v``. A
supply net is whatever li1 or met1 is joined to a rail in this way.

Neither li1 nor met1 can cross a rail, so the two halves of a double-height cell
are joined by poly. A ``g`` on the middle rail row carries poly across the VPWR
rail, over the shared n-well, and joins poly only up and down. A net that both
halves need on diffusion or li1 reaches the other half through a poly contact on
each side.

5. Devices and folding
======================

A device drawn at N gate points becomes N fingers in parallel, each with the
device's length and a width of WIDTH / N rounded down to the 5 nm grid. The
fingers may lie in one run or in several. Sign-off's LVS merges parallel fingers,
so the schematic keeps one device of the full width. Each finger must be at least
difftap.1 (0.15 um) wide.

The diffusion at an ``n``, ``p`` or ``c`` point is as high as the wider of the
fingers beside it. Where no finger is beside it, it is as high as the nearest finger
along its run, and the wider of two equally near. At a ``c`` it must be at least 0.29 um high, because the licon of 0.17 um needs
licon.5c (0.06 um) of diffusion above and below it.

6. Example
==========

The file below is ``cells/utd_dbuf_tw_1/utd_dbuf_tw_1.stick`` without its banner,
the twin footed domino buffer. It is one row high and 11 sites (5.06 um) wide. Its
parameters carry the names that the cell's Hdl21 module takes (``W0``, ``k``,
``twin_w``, ``keeper_l`` and ``pullup_w``), so a variant takes the same overrides
in both sources::

   cell     utd_dbuf_tw_1
   height   1
   sites    11

   param    W0         0.42
   param    k          1.25
   param    twin_w     0.42
   param    keeper_l   1.0
   param    pullup_w   6.0

   #        letter  kit device      width      length
   device   P       pfet_01v8_hvt   0.42       0.15        # precharge
   device   K       pfet_01v8_hvt   0.42       keeper_l    # keeper
   device   U       pfet_01v8_hvt   pullup_w   0.15        # output pull-up, six fingers
   device   D       nfet_01v8       0.42       0.15        # output pull-down
   device   F       nfet_01v8       W0*k       0.15        # foot
   device   A       nfet_01v8       W0*k       0.15        # input
   device   T       nfet_01v8       twin_w     0.15        # twin of A

   pin      C       CLK    input    clock
   pin      A       A      input
   pin      Z       Z      output

   # The keeper's poly crosses row 3 as wide as the keeper is long, so its
   # contact sits in row 4 beside those of X, CLK and A, where the columns keep
   # their pads apart. The n points on both sides of the foot node contact in
   # column 14 hold it equally far from the twin and the foot, so it takes the
   # wider finger's height.
   base
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .
   c  U  c  U  c  U  c  U  c  U  p  c  p  U  c  p  P  c  K  p  p  p  c  .
   .  g  .  g  .  g  .  g  .  g  .  .  .  g  .  .  g  .  g  .  .  .  .  .
   .  g  .  g  .  o  .  g  .  g  .  .  .  g  .  .  o  .  o  .  .  o  .  .
   .  g  g  g  g  g  g  g  g  g  g  g  g  g  .  .  g  .  .  .  .  g  .  .
   .  .  .  g  .  .  .  .  .  .  .  .  g  .  .  .  g  .  .  .  .  g  .  .
   .  .  c  D  c  .  .  .  .  .  c  n  T  n  c  n  F  c  .  c  n  A  n  c
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .
   .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .  .

   # X runs in met1 along row 3 from the via on its contact in row 4 to the drop
   # in the last column. A runs in met1 along row 5 from the twin's drain. Its via
   # stands one column left of A's contact to keep its pad clear of the X drop.
   back
   =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =
   |  .  .  .  |  .  .  .  |  .  .  .  .  .  |  .  .  .  .  .  .  .  |  .
   |  .  v  -  +  -  v  -  +  -  -  v  -  -  +  -  -  +  v  .  .  .  |  .
   .  .  |  .  .  m  -  -  -  -  -  -  -  -  -  -  -  v  +  -  -  -  -  m
   .  .  |  .  .  v  .  .  .  .  .  .  .  .  .  .  C  .  |  .  l  A  .  m
   .  .  Z  .  .  .  .  .  .  .  m  -  -  -  -  -  -  -  -  -  v  .  .  m
   .  .  |  .  .  .  .  .  .  .  m  .  .  .  .  .  .  .  .  .  .  .  .  m
   .  .  |  .  |  .  .  .  .  .  v  .  .  .  v  -  -  +  -  v  .  .  .  v
   .  .  .  .  |  .  .  .  .  .  .  .  .  .  .  .  .  |  .  .  .  .  .  .
   =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =  =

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
     - li1 straps in columns 0, 4, 8, 14 and 22, which join the VPWR contacts of
       the P row below to the rail.
   * - 2
     - 1.985
     - P row. One p run from column 0 to 22 holds the six 1.0 um fingers of the
       pull-up U (columns 1, 3, 5, 7, 9 and 13), the precharge P (column 16)
       and the keeper K (column 18). The pull-up's contacts alternate between
       VPWR (columns 0, 4, 8 and 14) and Z (columns 2, 6 and 11). Column 17 is
       X and column 22 is VPWR. The plain diffusion in columns 19 to 21 lies
       under the keeper's 1.0 um gate and takes its 0.42 um height. The plain
       diffusion in columns 10, 12 and 15 gives the n row columns of its own.
       The first met1 track joins the three Z contacts through vias and ends in
       a via over the keeper.
   * - 3
     - 1.515
     - Poly passing down from every gate of the P row. The keeper's poly is
       1.0 um wide here. The li1 of X leaves its contact in column 17 for a via,
       and the second met1 track carries X from column 5 to column 23. The li1
       of the keeper contact climbs through column 18 to the via of row 2.
   * - 4
     - 1.065
     - Poly contacts of X (column 5, with a via onto the X track), CLK (column
       16, with the C label), the keeper (column 18) and A (column 21, with the
       A label). Column 20 joins A's contact to the via below it.
   * - 5
     - 0.955
     - The X poly strap from column 1 to 13, which joins the pull-up fingers, the
       pull-down D and the twin T. The Z label in column 2 lies on the li1 that
       joins the Z contact of the P row to D's drain. The third met1 track
       carries A from column 10 to its via in column 20.
   * - 6
     - 0.53
     - Poly, li1 and met1 passing down.
   * - 7
     - 0.525
     - N row with three runs: Z, the pull-down D and VGND (columns 2 to 4); A,
       the twin T, the foot node, the foot F and VGND (columns 10 to 17); and
       the foot node, the input A and X (columns 19 to 23). The fourth met1
       track joins the two foot node contacts (columns 14 and 19). A leaves by
       met1 in column 10, and X arrives by met1 in column 23.
   * - 8
     - 0.005
     - li1 straps to VGND in columns 4 and 17.
   * - 9
     - 0
     - VGND rail.

The twin T is therefore gated by X, with its drain on A and its source on the foot
node, as in the Hdl21 module. The P row rises until its poly ends 0.105 um below
the VPWR edge, so its 1.0 um fingers span 1.485 to 2.485 um, 0.18 um inside the
n-well from 1.305 um. With the margins, that row alone needs 4.87 um, more than
10 sites. Every poly contact sits in row 4. Columns are spaced only against their
own row, so only there do the keeper's pad and li1 keep their spacing from A's.
The foot node contact in column 14 lies two columns from both the twin and the
foot, so it takes the wider finger's height and neither finger narrows within
poly.7 when ``twin_w`` and ``W0*k`` differ.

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
whose lower edge is 1.305 um from VGND. A row with poly contacts is raised, where
needed, until the npc that Magic draws 0.1 um round each of its cuts (licon.15)
either reaches the npc band of section 9 or lies npc.2 (0.27 um) above it. Then the rows from the row nearest VPWR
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

The tallest fingers follow from these margins and spacings. A p finger reaches
1.0 um, from difftap.8 inside the n-well at 1.305 um up to poly.8 and the poly
margin below the VPWR edge. With one row of poly contacts between the p and n
rows, and a strap row between each diffusion row and its rail, an n finger of
0.655 um fits beside a 1.0 um p finger, and each 5 nm more of n finger costs
5 nm of p finger. The limits are listed below for both heights, and each half
of a double-height cell has those of a single-height cell. The cases
``tests/cases/stick/utd_stick_row.stick`` and ``tests/cases/double/dbl_cross.stick``
reach them, and one grid step more stops the converter at the p row.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Height
     - Largest p finger (um)
     - Largest n finger with it (um)
   * - 1
     - 1.0
     - 0.655
   * - 2, each half
     - 1.0
     - 0.655

After placement every pair of drawn shapes, wires included, is checked against the
spacings of section 8, every p diffusion against the n-well enclosure and every n
diffusion against the n-well spacing. Each of diffusion, poly, li1 and met1 is then
painted on a 5 nm raster, and any empty gap along a row or a column of the raster
that is narrower than the layer's spacing fails, whether its two sides belong to
one net or two. The kit's spacing rules hold across any empty space, so a notch
in one net (a poly pad lying 0.19 um beside a finger of its own strap, say) is
as wrong as a gap between two nets. Last, the diffusion beside every gate must keep
the gate's full width for poly.7 (0.25 um) on both sides before it narrows, ends
or meets another gate, because Magic checks the source and drain overhang of each
transistor (plain diffusion that steps down from a wide twin to a narrower
neighbour is the usual cause). The npc round every poly contact must reach the
npc band or keep npc.2 from it. Where the npc of two poly contacts lies closer than
npc.2, Magic bridges it with a step that can end short of the band, so both must
then reach the band if one does.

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
       with licon.5c to the diffusion's top and bottom, centred. Where the
       contact's li1 reaches a rail, as a source strapped to its rail does, the
       li1 is 0.17 um wide and extends li.5 (0.08 um) beyond the first and last
       cut. Any other contact's li1 spans the cuts exactly and is widened by
       li.5 on each side to 0.33 um, as the kit's drain contacts are, because
       li.5 needs the enclosure on one pair of opposite sides only.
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
   * - Poly, diffusion, except a gate's poly on its own run where the diffusion
       is no higher than the gate. Poly of a ``g`` straight above or below a gate,
       and the wires of that column, count as the gate's end cap
     - poly.4
     - 0.075
   * - Diffusion licon, diffusion licon
     - licon.2
     - 0.17
   * - Poly licon, poly licon
     - licon.2
     - 0.17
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

Magic draws the npc layer around each poly contact itself, 0.1 um beyond the cut
(licon.15), and bridges gaps in it narrower than npc.2 (0.27 um). Two poly licons
of one cell therefore need only licon.2, and the pads around them poly.2 where
their nets differ. Magic does not bridge npc between two cells, so the edge margin
of a poly licon keeps licon.15 and half of npc.2. A poly licon
must stay licon.9 (0.11 um) from psdm, which encloses p diffusion by psdm.5a
(0.125 um), so it stays 0.235 um from p diffusion. Columns are also held apart so
that the diffusion beside every gate keeps the gate's full width for poly.7
(0.25 um) on both sides: to the run's end, to the point where the run narrows, and
between two gates in series. The li1 under an mcon encloses it by ct.4, and the met1 pad by the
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
   * - ``MASKHINTS_NPC``
     - From 0.975 um above each VGND rail up to 1.455 um, or up to the poly
       licon edge margin (0.235 um) below the VPWR edge in a half that holds
       no p diffusion.

The kit's cells draw npc as one band across their full width, from 0.975 um above
VGND up to 1.345 um or more, so the bands of abutted cells merge. The npc band of
a utd_sc cell starts at the same height and overlaps every kit band at the cell's
side. Its top, 1.455 um, keeps licon.4 (0.09 um) from the lowest cut that a p
contact can have, at 0.06 um above a p finger that starts 0.18 um inside the
n-well. Magic adds the band to the npc it draws round each poly licon, so the
converter places and checks every poly contact against it (sections 7 and 10).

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
     - An ``=`` outside a full rail row. Anything in the base grid on an outer
       rail row, or anything but ``g`` on the middle rail row. The wrong number of rail rows, or a first or last row that is not a rail. A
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
     - Two shapes closer than their spacing, with both layers, the gap, the
       least spacing and the rule's name in parentheses. A gap inside one layer
       narrower than its spacing, with the rule's name, reported at the nearest
       shape of that layer. A diffusion that narrows less than poly.7 beyond a
       gate, reported at the gate. A poly contact whose npc comes within npc.2
       of the npc band without reaching it, alone or through a bridge. A p diffusion outside the n-well's enclosure, or an n diffusion too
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
  double-height grid has three rail rows with VPWR in the middle. Only poly
  crosses the middle rail.
* Every column has one x for all rows, and every row one y for all columns.
  Rows and columns that no rule holds apart may lie 5 nm apart.
* Columns are placed from the shapes of each row alone. Shapes of two rows that
  end up side by side, such as two p runs in rows of different heights, are held
  apart only by row placement, which fails where they overlap in x.
* The converter keeps the spacings of its own table and the n-well rules, and
  draws every width and enclosure to the table. It is not a DRC. Sign-off's drc
  check judges the cell.
* A pin letter next to a rail joins that rail.

12. Conversion ranges of the cells
==================================

Every stick of the library takes the overrides that its Hdl21 module takes, so a
sizing variant is drawn from the same file. The ranges below were converted point
by point, and each point was checked once by hand as a variant cell, with sign-off's
drc, lvs and lef checks against the schematic exported with the same overrides.
``tests/test_ranges.py`` converts every point in CI, and sign-off judges the default
point. The twin cells were run at k of 1.0, 1.125, 1.25, 1.375 and 1.5 with twin_w
of 0.42, 0.55 and 0.65 um at W0 = 0.42 um, and at W0 = 0.65 um with k = 1.0 and the
same three twin widths. The partners were run at W0 of 0.42 and 0.65 um. Every
point converts and passes, so none of them is a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 20 8 10 20 42

   * - Cell
     - Height
     - Sites
     - Required range
     - Sizing-study overrides that do not convert
   * - utd_dbuf_cv_1
     - 1
     - 11
     - 2 of 2 points
     - keeper_l 1.5
   * - utd_dbuf_tw_1
     - 1
     - 11
     - 18 of 18 points
     - keeper_l 1.5, W0 0.55 at k = 1.25
   * - utd_and2_cv_1
     - 1
     - 11
     - 2 of 2 points
     - keeper_l 1.5, pullup_w 2.0
   * - utd_and2_tw_1
     - 1
     - 13
     - 18 of 18 points
     - keeper_l 1.5, W0 0.55 at k = 1.25
   * - utd_ao21_cv_1
     - 1
     - 12
     - 2 of 2 points
     - keeper_l 1.5
   * - utd_ao21_tw_1
     - 1
     - 17
     - 18 of 18 points
     - keeper_l 1.5, W0 0.55 at k = 1.25
   * - utd_maj3_cv_1
     - 2
     - 11
     - 2 of 2 points
     - keeper_l 0.5 and 1.5, pullup_w 2.0
   * - utd_maj3_tw_1
     - 2
     - 16
     - 18 of 18 points
     - keeper_l 1.5, W0 0.55 at k = 1.25

The last column lists the points of the sizing study's sweeps (keeper lengths of
0.5 and 1.5 um, pull-ups of 2.0, 3.0 and 4.0 um, W0 of 0.55 um) that the present
sticks do not convert, from ``python -m utd.stick`` at the defaults otherwise. The
sticks draw the pull-up as six fingers, so a 2.0 um pull-up asks for 0.33 um
fingers, and utd_and2_cv_1 and utd_maj3_cv_1 then need more room than their sites
give. W0 = 0.55 um at k = 1.25 asks for a 0.69 um n finger. The study draws
those points as variants.
