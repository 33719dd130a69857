.. ---------------------------------------------------------------------------
.. design_notes.rst: design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================================
cobalt-trip design notes
=======================================

Each note below records a failure met while the macro was designed, its
cause and its fix. Figures are from schematic simulations unless a note
says otherwise.

1. Benches and tools
====================

1.1 Deck banner lost its title
------------------------------

A deck that opened with its ruled banner lost the banner's first line, and
ngspice then read the title as a comment. The sign-off replaces the first
line of every deck with its own header. Every deck now opens with its title
line and carries the banner after it.

1.2 Vector arithmetic in control loops
--------------------------------------

The string testbench first kept the largest and smallest LSB in vectors
indexed inside a ``.control`` loop, and ngspice 45 rejected both
``let const.x`` and indexed assignment there. The loop now keeps its running
values in string variables (``set largest = "$&step"``) and compares a
vector with them.
