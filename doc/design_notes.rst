Design notes
============

Each failure met while the channel was designed is kept here with its cause and its fix, so that the same trap is not met twice.

Testbenches and logic
---------------------

Comparisons in the control language read as redirects
   ``let x = a > b`` in a ``.control`` section stopped with "ambiguous output redirect", because the control language takes ``>`` and ``<`` as file redirection. The benches use ``gt``, ``lt``, ``ge`` and ``le``.

The kit defines ``max`` and ``min`` as two-argument functions
   ``max(vector)`` in a ``.control`` section failed with "the user-defined function max has 2 args", because the model files define their own ``max`` and ``min``. The benches use ``vecmax`` and ``vecmin``.

Synthesis merged ``start`` and ``arm``
   Yosys found the two registers equal and wrote ``assign start = arm``, which a SPICE subcircuit cannot express between two ports. The synthesis script inserts a kit buffer on every such alias (``insbuf``), and the converter refuses any ``assign`` left over.
