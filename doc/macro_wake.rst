Wake-up of the whole macro
==========================

Written by ``benches/run_record.py`` from the outputs of ``make macro-wake``; do not edit it by hand. A case rerun alone replaces its section through the script's ``--update``, so a section can be from a later run than the others.

The wake bench ran once at tt, without mismatch, on the whole macro as one extracted cell, with the search logic in kit transistors.

The line under each heading is signoff's list of the leaves that ran from their schematics. A leaf that it does not name ran from its extracted layout.

wake at tt
----------

Extracted netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - done_time
     - 6.8631e-07
   * - code
     - 13
   * - done_ns
     - 586.31
   * - quiet_done
     - 6.8631e-07
   * - gain_final_db
     - 14.278
   * - gain_db
     - 14.271
   * - wakeup_ns
     - 670
