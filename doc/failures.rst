Design failures
===============

Each note gives what failed, its cause and its fix, in the order met.

Behavioural loop and measurement
--------------------------------

Edge times rounded to 10 ps
   The first behavioural lock showed a lock error of exactly 10 ps and offsets in steps of 10 ps. ngspice's
   ``echo`` writes a vector with six significant digits, which at 2.5 µs is 10 ps. The decks now write edge
   times with ``print``, which keeps ten digits.

XSPICE node named ``null``
   The behavioural phase detector would not load. ``null`` is reserved for an unconnected XSPICE port, so the
   flip-flops' unused set input now has a node of its own held low.
