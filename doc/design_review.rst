Second review of the plan
=========================

Cases from a second reading of the plan and the specification (no simulation in the review itself).
Each case that held is entered here in short; its status and the run that shows it stand in the
project's review table, ``docs/review.md``.

Case 1: extracted rows judged on the schematic
----------------------------------------------

Held. The specification holds S11, S21, NF and mu, and the model's agreement, on the *extracted*
core at every corner, but the rf and model benches sit in ``signoff/brivane.toml`` (kind models)
and would keep simulating the schematic after the core is drawn; drawing also removes the ``Cw*``
wire estimates, so the schematic would turn more optimistic while the one row of ``core.toml``
and DRC/LVS stay clean. A layout that spoils the match (for example M1's source and drain straps)
could then ship.

Rule for the layout step (not built yet): once the core is drawn, the rf and model benches of
``brivane.toml`` load the netlist extracted in the same build, inside the whole top level, for
s11, s21, nf, mu and model_s21, and the schematic benches keep their ``Cw*`` loads. The case
stands on the pending list as ``extracted_benches`` until then.
