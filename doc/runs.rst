Runs outside CI
===============

Each make target of the runs outside CI appends its rows here through ``scripts/record_run.py``, a
row for each corner and check, failures included. The figure is judged against the limit written
in the check, which is the specification's limit where the specification has one.

Earlier figures
---------------

The first complete circuit read 68.8, 74.7 and 67.1 dB SFDR at typical, slow and fast, limited by a
level-dependent pedestal from the dummy pulse's pass gate. Design failures gives its cause and fix.

With the first buffer the active current was 240 uA. The low-noise buffer, with its loads in strong
inversion, a 3.0 pF Miller capacitor, a 37 uA tail and a 100 uA output stage, raised it to 361 uA.

With the clock on the enables' level shifter, the edge bench gave 11.16 ps per mV of vddd at slow
(one run on 9927553, not recorded below), against 0.55 with the clock's own shifter. The design
review found 64.22 dB SFDR with 30 mV peak at 109.375 kHz on vddd at slow and the shared shifter,
where the ripple run below reads 77.96 dB.

Recorded runs
-------------

The dac-timing rows are no make target. Each is one ``signoff sim`` of the bench at typical on the
commit named, timed before the converter's switched DAC was adopted as the load, with four such runs
sharing the 8-core machine with other work. The CPU minutes are the user time of each command. On
the wakeup bench the switched DAC took 14% more CPU time than the plain capacitor.

The wakeup-timing rows are no make target either. Each is one ``signoff sim`` of the wakeup bench
on the commit named, with the three corners run at once beside other work, before and after its
records were shortened. The wake-up figure is the same to 1 ns at every corner, and the three
corners took 35.9 and then 19.7 CPU minutes.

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
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_cold
     - ``ron.flatness_pct <= 5``: 0.283
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_cold
     - ``loop.pm_deg >= 55``: 61.97
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_cold
     - ``buffer.pm_deg >= 55``: 68.74
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_cold
     - ``pedestal.hd2_db >= 66``: 88.45
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_cold
     - ``pd.idda_na <= 100``: 17.02
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_hot_low
     - ``ron.flatness_pct <= 5``: 0.2935
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_hot_low
     - ``loop.pm_deg >= 55``: 79.57
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_hot_low
     - ``buffer.pm_deg >= 55``: 72.04
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_hot_low
     - ``pedestal.hd2_db >= 66``: 79.75
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_hot_low
     - ``pd.idda_na <= 100``: 40.67
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_wcs
     - ``ron.flatness_pct <= 5``: 0.3367
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_wcs
     - ``loop.pm_deg >= 55``: 79.2
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_wcs
     - ``buffer.pm_deg >= 55``: 81.03
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_wcs
     - ``pedestal.hd2_db >= 66``: 86.92
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - fast_wcs
     - ``pd.idda_na <= 100``: 46.21
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_bcs
     - ``ron.flatness_pct <= 5``: 0.2973
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_bcs
     - ``loop.pm_deg >= 55``: 62.58
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_bcs
     - ``buffer.pm_deg >= 55``: 70.42
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_bcs
     - ``pedestal.hd2_db >= 66``: 87.09
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_bcs
     - ``pd.idda_na <= 100``: 16.62
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_hot
     - ``ron.flatness_pct <= 5``: 0.3062
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_hot
     - ``loop.pm_deg >= 55``: 79.1
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_hot
     - ``buffer.pm_deg >= 55``: 81.04
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_hot
     - ``pedestal.hd2_db >= 66``: 84.12
     - pass
   * - 2026-12-25
     - 6096068
     - crossings
     - slow_hot
     - ``pd.idda_na <= 100``: 21.21
     - pass
   * - 2026-12-25
     - c8b4cce-dirty
     - wakeup-phases
     - slow
     - ``wakeup_phases.wake_us <= 2``: 1.719
     - pass
   * - 2026-12-25
     - fe14a3d
     - sfdr-reltol
     - typ
     - ``|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 1``: 0.01
     - pass
   * - 2026-12-25
     - 28bf895
     - noise
     - fast
     - ``noise.vh_noise_uv``: 53.8
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - fast
     - ``noise.buffer_noise_uv``: 356.1
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - fast
     - ``noise.noise_uv``: 360.1
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - fast
     - ``noise.snr_db``: 59.84
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - slow
     - ``noise.vh_noise_uv``: 37.4
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - slow
     - ``noise.buffer_noise_uv``: 312.8
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - slow
     - ``noise.noise_uv``: 315.1
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - slow
     - ``noise.snr_db``: 61
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - typ
     - ``noise.vh_noise_uv``: 44.28
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - typ
     - ``noise.buffer_noise_uv``: 328.1
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - typ
     - ``noise.noise_uv``: 331.1
     - no limit
   * - 2026-12-25
     - 28bf895
     - noise
     - typ
     - ``noise.snr_db``: 60.57
     - no limit
   * - 2026-12-25
     - 02ac906
     - dac-timing
     - typ
     - ``sfdr`` into the plain 2 pF capacitor: 14.5 CPU minutes, 136,792 time points, sfdr_db 79.74
     - no limit
   * - 2026-12-25
     - f4af2ee
     - dac-timing
     - typ
     - ``sfdr`` into the switched DAC: 16.9 CPU minutes, 156,031 time points, sfdr_db 79.75, SFDR of the DAC plate 79.73
     - no limit
   * - 2026-12-25
     - 901cd17
     - dac-timing
     - typ
     - ``wakeup``, six cases, plain capacitor: 9.9 CPU minutes, 15,674 time points in the first 1.1 V case, wake_us 1.881
     - no limit
   * - 2026-12-25
     - 1663981
     - dac-timing
     - typ
     - ``wakeup``, six cases, switched DAC: 11.3 CPU minutes, 17,303 time points in the first 1.1 V case, wake_us 1.893
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - fast
     - ``noise.vh_noise_uv``: 54.12
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - fast
     - ``noise.buffer_noise_uv``: 133.3
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - fast
     - ``noise.noise_uv``: 143.8
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - fast
     - ``noise.snr_db``: 67.81
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - slow
     - ``noise.vh_noise_uv``: 37.59
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - slow
     - ``noise.buffer_noise_uv``: 93.64
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - slow
     - ``noise.noise_uv``: 100.9
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - slow
     - ``noise.snr_db``: 70.89
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - typ
     - ``noise.vh_noise_uv``: 44.53
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - typ
     - ``noise.buffer_noise_uv``: 109.9
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - typ
     - ``noise.noise_uv``: 118.6
     - no limit
   * - 2026-12-25
     - 3bccb26
     - noise
     - typ
     - ``noise.snr_db``: 69.49
     - no limit
   * - 2026-12-25
     - 188cfd2
     - vddd-off
     - typ
     - ``vddd_off.blocks_awake <= 0``: 0
     - pass
   * - 2026-12-25
     - 188cfd2
     - vddd-off
     - typ
     - ``vddd_off.idda_na <= 100``: 15.5
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_cold
     - ``ron.flatness_pct <= 5``: 0.2831
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_cold
     - ``loop.pm_deg >= 55``: 66.01
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_cold
     - ``buffer.pm_deg >= 55``: 70.92
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_cold
     - ``pedestal.hd2_db >= 66``: 90.19
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_cold
     - ``pd.idda_na <= 100``: 15.27
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_hot_low
     - ``ron.flatness_pct <= 5``: 0.2942
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_hot_low
     - ``loop.pm_deg >= 55``: 81.52
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_hot_low
     - ``buffer.pm_deg >= 55``: 67.42
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_hot_low
     - ``pedestal.hd2_db >= 66``: 81.72
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_hot_low
     - ``pd.idda_na <= 100``: 35.98
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_wcs
     - ``ron.flatness_pct <= 5``: 0.3379
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_wcs
     - ``loop.pm_deg >= 55``: 81.16
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_wcs
     - ``buffer.pm_deg >= 55``: 72.34
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_wcs
     - ``pedestal.hd2_db >= 66``: 88.68
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - fast_wcs
     - ``pd.idda_na <= 100``: 40.66
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_bcs
     - ``ron.flatness_pct <= 5``: 0.2973
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_bcs
     - ``loop.pm_deg >= 55``: 66.34
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_bcs
     - ``buffer.pm_deg >= 55``: 69.98
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_bcs
     - ``pedestal.hd2_db >= 66``: 88.97
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_bcs
     - ``pd.idda_na <= 100``: 15.11
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_hot
     - ``ron.flatness_pct <= 5``: 0.3062
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_hot
     - ``loop.pm_deg >= 55``: 81.15
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_hot
     - ``buffer.pm_deg >= 55``: 71.93
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_hot
     - ``pedestal.hd2_db >= 66``: 86.56
     - pass
   * - 2026-12-25
     - 188cfd2
     - crossings
     - slow_hot
     - ``pd.idda_na <= 100``: 19.72
     - pass
   * - 2026-12-25
     - 188cfd2
     - power-up
     - typ
     - ``power_up.wake_us <= 2``: 1.033
     - pass
   * - 2026-12-25
     - 188cfd2
     - pd-pulse
     - typ
     - ``pd_pulse.pd_pulse_failures <= 0``: 0
     - pass
   * - 2026-12-25
     - 188cfd2
     - pd-pulse
     - typ
     - ``pd_pulse.wake_us <= 2``: 1.576
     - pass
   * - 2026-12-25
     - 3bccb26
     - sfdr-reltol
     - fast
     - ``|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 1``: 0.02
     - pass
   * - 2026-12-25
     - 3bccb26
     - sfdr-reltol
     - fast
     - ``|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 0.1``: 0.02
     - pass
   * - 2026-12-25
     - 3bccb26
     - sfdr-reltol
     - slow
     - ``|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 1``: 0
     - pass
   * - 2026-12-25
     - 3bccb26
     - sfdr-reltol
     - slow
     - ``|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 0.1``: 0
     - pass
   * - 2026-12-25
     - 3bccb26
     - sfdr-reltol
     - typ
     - ``|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 1``: 0.03
     - pass
   * - 2026-12-25
     - 3bccb26
     - sfdr-reltol
     - typ
     - ``|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 0.1``: 0.03
     - pass
   * - 2026-12-25
     - 49bdba2
     - ripple
     - slow
     - ``sfdr_ripple_vddd.sfdr_db >= 66``: 77.96
     - pass
   * - 2026-12-25
     - 49bdba2
     - ripple
     - slow
     - ``sfdr_ripple_vdda.sfdr_db >= 66``: 60.58
     - fail
   * - 2026-12-25
     - e8e96c6
     - wakeup-timing
     - typ
     - ``wakeup``, six cases, five steady-state samples, 10.1 us records, 52 clk_seq pulses: 11.9 CPU minutes, wake_us 1.874
     - no limit
   * - 2026-12-25
     - e8e96c6
     - wakeup-timing
     - slow
     - ``wakeup``, six cases, five steady-state samples, 10.1 us records, 52 clk_seq pulses: 12.5 CPU minutes, wake_us 1.863
     - no limit
   * - 2026-12-25
     - e8e96c6
     - wakeup-timing
     - fast
     - ``wakeup``, six cases, five steady-state samples, 10.1 us records, 52 clk_seq pulses: 11.4 CPU minutes, wake_us 1.894
     - no limit
   * - 2026-12-25
     - 70359d9
     - wakeup-timing
     - typ
     - ``wakeup``, six cases, steady state from the samples after the flagged one, records cut after the last read, clk_seq pulses from each case's flagged fall: 6.6 CPU minutes, wake_us 1.874
     - no limit
   * - 2026-12-25
     - 70359d9
     - wakeup-timing
     - slow
     - ``wakeup``, six cases, steady state from the samples after the flagged one, records cut after the last read, clk_seq pulses from each case's flagged fall: 6.8 CPU minutes, wake_us 1.863
     - no limit
   * - 2026-12-25
     - 70359d9
     - wakeup-timing
     - fast
     - ``wakeup``, six cases, steady state from the samples after the flagged one, records cut after the last read, clk_seq pulses from each case's flagged fall: 6.3 CPU minutes, wake_us 1.894
     - no limit
