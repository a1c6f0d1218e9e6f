==========================================
CI run-time table stopped on a report file
==========================================

What failed
-----------

The first whole CI run ended its sign-off with ``SIGNOFF OPEN`` and then failed in its last step, the table of bench run times, with ``NotADirectoryError`` on ``spec/table.md``.

Cause
-----

signoff writes ``table.md`` and ``values.csv`` beside the bench folders under ``spec/``, and the table read every entry there as a bench folder.

Fix
---

Entries that are not folders are passed over, and a test covers files beside the bench folders. The mended table was run on that CI run's folders.
