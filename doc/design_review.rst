Design review
=============

The plan was read against the specification before any circuit was drawn, and
each fault that could be shown with a concrete case is listed below with its
fix and the run that covers it. Cases 1 to 9 come from the first review of the
plan, and cases S1 and S2 from a second reading of the plan and the
specification. The column *Covered* says whether that run exists in the
project today.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 24 12

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Covered
