Mapping check
=============

Every written library must be usable by Yosys. The check synthesises a small design, a 4-bit
adder with carry in and out (``tests/cases/add4.v``, top module ``add4``), and maps it onto the
library with ABC. The mapped netlist must then consist of library cells only.

``make map`` runs the check for every ``.lib`` file under ``build/lib/SAMPLE/`` and stops at the
first failure. For each library it runs ``yosys -c yosys/map.tcl`` with the library in the
environment variable ``LIBERTY`` and the output path in ``NETLIST``. The script reads add4,
runs ``synth -top add4``, maps with ``abc -liberty``, removes unused cells and wires, and writes
the netlist as JSON into ``build/map/SAMPLE/``. The Yosys log is kept beside it. No
``dfflibmap`` step is needed because add4 contains no flip-flop.

ABC is run with its classic mapper (``strash; dretime; map``) instead of Yosys's default ``&nf``
script. The ABC inside Yosys 0.69 crashes in ``&nf`` on a library that contains AOI22xp5 but no
buffer (INVx1, NAND2xp5 and AOI22xp5 alone), and the classic mapper serves such a subset too.

Yosys is started with ``TMPDIR=/tmp`` because ABC hangs on a long temporary path when ``TERM`` is
unset. With ``TERM`` unset, the mapping of add4 onto ``tests/cases/mapping_cells.lib`` ended in
0.35 to 0.73 s in three runs with ``TMPDIR=/tmp``, and had not ended after 60 s with a temporary
path of 45 characters (``yosys/map.tcl`` of commit 3050b80, run by hand on 2026-12-21). ``make map`` sets no time limit of its own.

The netlist is then checked with::

    shard mapped --lib LIBRARY.lib --netlist NETLIST.json

The command reads the names of the library's ``cell`` groups and the top module of the netlist,
which is the module that carries the ``top`` attribute. On success it prints the cell types of the
top module with their counts. It exits with an error in the following cases, naming each offending
instance with its cell type:

.. list-table::
   :header-rows: 1

   * - condition
     - reason
   * - a cell type starts with ``$``
     - a generic Yosys gate was left unmapped
   * - a cell type is not a ``cell`` group of the library
     - the netlist uses a cell from elsewhere
   * - the top module contains no cell
     - nothing was mapped
   * - no module, or more than one, carries ``top``
     - the design under test is unknown
   * - a file is missing, not JSON or not Liberty, or the library has no cell
     - the check cannot run

Yosys failing, for example because ABC cannot read the library, stops ``make map`` before the
netlist check.

The tests in ``tests/mapping.rs`` run the command on small netlists written for them and run Yosys on add4
with a small library written for them and with ``build/lib/ci/tt/shard_R_tt.lib``. The second of
these needs ``make lib`` first and fails when the library is missing. Both fail when Yosys is not
installed.
