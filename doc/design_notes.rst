Design notes
============

Failures met while building, each with its cause and fix.

No design failure has been met yet in the blocks that are built.
