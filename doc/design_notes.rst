Design notes
============

Each entry is a failure met while the macro was built, with its cause and the change that fixed it.

Row and word address swapped
----------------------------

The first simulation of the macro at tt_025C_1v20 read back every word correctly but stored it in
the wrong cells: address 1 landed in row 1, word 0. The input latches had taken A[3:0] as the row
and A[5:4] as the word, while the array puts the word in A[1:0]. Reads and writes shared the
mistake, so only the cell nodes showed it. The latches now give A[1:0] to the column select and
A[5:2] to the row decoder, and the pattern check reads the cell nodes of every write.

Parameter name of the gate library
----------------------------------

The gate library first named its channel-length parameter ``ln``, which ngspice takes as the
natural logarithm, so every gate that used it failed to parse. It is now ``lgate``.
