Runs outside CI
===============

Each make target of the runs outside CI appends its rows here through ``benches/record_run.py``, a
row for each corner and check, failures included. The figure is judged against the limit written
in the check, which is the specification's limit where the specification has one.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 12 40 12

   * - Date
     - Commit
     - Run
     - Corner
     - Check and figure
     - Result
   * - 2026-12-25
     - 6582197
     - vddd-off
     - none
     - ``vddd_off.blocks_awake <= 0``: none
     - fail, no figure
   * - 2026-12-25
     - 6582197
     - vddd-off
     - none
     - ``vddd_off.idda_na <= 100``: none
     - fail, no figure
   * - 2026-12-25
     - 6582197-dirty
     - vddd-off
     - typ
     - ``vddd_off.blocks_awake <= 0``: 0
     - pass
   * - 2026-12-25
     - 6582197-dirty
     - vddd-off
     - typ
     - ``vddd_off.idda_na <= 100``: 16.06
     - pass
   * - 2026-12-25
     - bd2334a-dirty
     - power-up
     - typ
     - ``power_up.wake_us <= 2``: 1.029
     - pass
   * - 2026-12-25
     - 77c85f7-dirty
     - pd-pulse
     - typ
     - ``pd_pulse.pd_pulse_failures <= 0``: 0
     - pass
   * - 2026-12-25
     - 77c85f7-dirty
     - pd-pulse
     - typ
     - ``pd_pulse.wake_us <= 2``: 1.589
     - pass
