Wire-load sensitivity
=====================

Nothing analog is drawn on ASAP7, so the wire load stands in for the layout. Every local net of every block carries a capacitor of ``cwire`` to ground (``circuits/wire.sp``), 0.15 fF in sign-off, which is the specification's estimate. The study doubles it to 0.30 fF on every local net and runs every bench that gives a gating row at every sign-off corner: the osc bench at -40 and 125 °C, then the loop, model and iq benches.

``make wireload JOBS=3`` runs ``benches/wireload.py build/wireload``, which sets ``OBELIQ_CORNER`` and ``OBELIQ_CWIRE=0.30f`` (and ``OBELIQ_TEMP`` for the osc bench) for each run and judges every printed figure against its rows in ``signoff/obeliq.limits.toml`` and ``signoff/obeliq.toml``. Stretch rows gate nothing and are left out. A bench that stops, or a figure that is missing or cannot be read, is a failure. ``--reference`` takes the ``spec/values.csv`` of a sign-off run at 0.15 fF and puts its figures and margins beside the study's, and ``--table`` tabulates the runs already in the folder without running them. The margin is the distance to the nearer limit in the row's unit, negative on a miss.

Results
-------

Every gating row is met at every corner with 0.30 fF. The 0.30 fF runs are ``make wireload`` at commit 91109bc, except the loop bench at ss, which ran again at d7dc45b after its divider fit was mended (``doc/failures.rst``, divider fit at ss with 0.30 fF). The 0.15 fF column is the sign-off run of the clean-clone CI at c8d858d (its ``spec/values.csv``). The circuits are the same in both commits. Every figure is from transistors, except the model bench's, which are the model with gains from block benches at the same corner (and with the logic for relock and cold start), and jitter, which is an estimate.

The doubled load slows the ring by well under 0.1% and leaves the tuning range and the overlap as they were. The rows that moved most are the ones that depend on the loop's settling. Relock at ff went from 732 to 876 ns, which leaves 124 ns of margin to the 1000 ns limit, and cold start at ss from 3932 to 4232 ns, which leaves 768 ns to 5000 ns. The spur at ss rose from -72.7 to -66.8 dBc, still 33.8 dB inside the limit, and the I/Q error at ss from 2.11° to 2.37°. Lock time is unchanged at every corner (64, 48 and 68 ns), and so are the count of 16, the pump's leakage and the acquire margin.

The table lists every figure that a gating row judges, at each corner and wire load, with the distance to the nearer limit. A bench that prints a figure more than once (bandwidth and peaking for each N of 12 to 20) has a line for each.

.. include:: wireload_table.rst
