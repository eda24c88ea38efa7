=============
Design review
=============

1. Scope
========

The plan of the slope ADC was reviewed before design by reviewers who saw
only the specification and the plan. They worked concrete cases through it
and reported only faults that they could show. A second reading of the plan
and the specification followed once the first circuit was under way. The
tables below keep each failing case, its severity, the fix, the test or run
that covers it and its state with the first whole circuit on transistors.
A state of "open" means that the case is listed in signoff/pending.

2. First review
===============

The first review found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
@R_ROWS@

3. Second review
================

The second reading found the cases below. Nothing had been simulated for
them, so each was first checked with the shortest run that would show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
@S_ROWS@
