Design notes
============

Each note records a design failure met while building isletclk, with its cause and the fix.

Benches and tools
-----------------

Corners that were not corners
   The model header that sign-off writes for a corner includes the typical parameter files of
   the continuous transistor models and the nominal ones of the poly resistor and MIM capacitor
   at every corner, so an inverter had exactly the same delay at ss and ff as at tt when run at
   the same temperature and supply. The bench runner now includes the kit's parameter files for
   the corner's process, resistance and capacitance after that header, and
   ``tests/test_spice_run.py`` checks that the delay and the resistance move with the corner.

A missing logic model did not stop the loop
   ngspice printed that d_cosim could not load the logic's library, then went on simulating
   with undriven codes. The path had been given relative to the wrong folder. The runner now
   fails a run whose log reports a library that failed to load, and every path handed to
   ngspice is absolute.

Bridges slowed the loop by half
   ngspice lowers the truncation tolerance to 1 as soon as an XSPICE device is present, which
   doubled the number of time points of the loop deck. ``set xtrtol=7`` restores the usual
   tolerance. Edge times moved by about 3 ps, which is small against the 100 ps lock window.

Repeated time points in waveform files
   ngspice writes a PWL corner twice at the same time, which the waveform reader refused as
   time that does not increase. The reader now keeps the later of two samples at one time and
   still refuses time that runs backwards.

Overrides that did not override
   ``--param`` values were placed ahead of the deck, and ngspice keeps the last definition of a
   parameter, so a deck's own default won. The runner now places overrides last.
