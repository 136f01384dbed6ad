Crossings
=========

Each block's shortest testbench was run once at the crossings of the specification's ranges
that the sign-off corners leave out, with the rows that judge it at their own limits and with
their mismatch samples where a row has them. A crossing sets the supply and temperature, so a
row's own supply and temperature do not apply there. The tile and the array are extracted in
these runs, and the verdict is the sign-off command's, which says "on the schematic" while any
cell of a testbench is schematic. The table is written by ``make crossings``
(``sonde/crossings.py``), which keeps the logs under build/crossings. The run column names the
folder there: a crossing's name for its whole run, and the crossing followed by benches for a
later rerun of those benches alone, whose rows replace the whole run's.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Row
     - Figure
     - Verdict
     - Run
   * - bitcell
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - hold_snm
     - 231.55 mV
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - hold_snm
     - 238.61 mV
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - hold_snm
     - 198.97 mV
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - hold_snm
     - 242.32 mV
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - hold_snm
     - 217.04 mV
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - hold_snm
     - 217.32 mV
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - hold_snm
     - 242.32 mV
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - hold_snm
     - 198.97 mV
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - write_margin
     - 364.25 mV
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - write_margin
     - 586.73 mV
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - write_margin
     - 486.39 mV
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - write_margin
     - 455.33 mV
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - write_margin
     - 377.5 mV
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - write_margin
     - 395.6 mV
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - write_margin
     - 291.57 mV
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - write_margin
     - 665.77 mV
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - snm_to_noise
     - 80.8
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - snm_to_noise
     - 107.5
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - snm_to_noise
     - 76.14
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - snm_to_noise
     - 103.3
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - snm_to_noise
     - 78.13
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - snm_to_noise
     - 98.94
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - snm_to_noise
     - 103.3
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - bitcell inverter
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - snm_to_noise
     - 76.14
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - sa_offset
     - 5.1391 mV
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - sa_offset
     - 5.6404 mV
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - sa_offset
     - 5.779 mV
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - sa_offset
     - 5.1249 mV
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - sa_offset
     - 5.302 mV
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - sa_offset
     - 5.1093 mV
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - sa_offset
     - 4.8771 mV
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - sense amplifier
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - sa_offset
     - 6.3147 mV
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - clamp_mismatch
     - 0.77864 V
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - clamp_mismatch
     - 0.90191 V
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - clamp_mismatch
     - 0.63114 V
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - clamp_mismatch
     - 0.96233 V
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - clamp_mismatch
     - 0.68943 V
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - clamp_mismatch
     - 0.82061 V
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - clamp_mismatch
     - 0.79188 V
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - clamp_mismatch
     - 0.75935 V
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - power switch
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - clamp_startup
     - 0.7906 V
     - met on the schematic
     - ss_hot.replica.access.clamp_startup
   * - power switch
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - clamp_startup
     - 0.9117 V
     - met on the schematic
     - ff_cold.replica.access.clamp_startup
   * - power switch
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - clamp_startup
     - 0.6448 V
     - met on the schematic
     - ff_hot_low.replica.access.clamp_startup
   * - power switch
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - clamp_startup
     - 0.9678 V
     - met on the schematic
     - ss_cold_high.replica.access.clamp_startup
   * - power switch
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - clamp_startup
     - 0.7 V
     - met on the schematic
     - sf_hot.replica.access.clamp_startup
   * - power switch
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - clamp_startup
     - 0.8296 V
     - met on the schematic
     - fs_cold.replica.access.clamp_startup
   * - power switch
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - clamp_startup
     - 0.7946 V
     - met on the schematic
     - ss_fast_passives.replica.access.clamp_startup
   * - power switch
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - clamp_startup
     - 0.7734 V
     - met on the schematic
     - ff_slow_passives.replica.access.clamp_startup
   * - replica read path
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - replica_fall
     - 408.09 mV
     - met on the schematic
     - ss_hot.replica.access.clamp_startup
   * - replica read path
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - replica_cap_match
     - 1.0839 fF
     - met on the schematic
     - ss_hot.replica.access.clamp_startup
   * - replica read path
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - replica_fall
     - 464.38 mV
     - met on the schematic
     - ff_cold.replica.access.clamp_startup
   * - replica read path
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - replica_cap_match
     - 0.93055 fF
     - met on the schematic
     - ff_cold.replica.access.clamp_startup
   * - replica read path
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - replica_fall
     - 373.81 mV
     - met on the schematic
     - ff_hot_low.replica.access.clamp_startup
   * - replica read path
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - replica_cap_match
     - 1.052 fF
     - met on the schematic
     - ff_hot_low.replica.access.clamp_startup
   * - replica read path
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - replica_fall
     - 503.12 mV
     - met on the schematic
     - ss_cold_high.replica.access.clamp_startup
   * - replica read path
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - replica_cap_match
     - 1.0027 fF
     - met on the schematic
     - ss_cold_high.replica.access.clamp_startup
   * - replica read path
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - replica_fall
     - 352.12 mV
     - met on the schematic
     - sf_hot.replica.access.clamp_startup
   * - replica read path
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - replica_cap_match
     - 1.1377 fF
     - met on the schematic
     - sf_hot.replica.access.clamp_startup
   * - replica read path
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - replica_fall
     - 455.29 mV
     - met on the schematic
     - fs_cold.replica.access.clamp_startup
   * - replica read path
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - replica_cap_match
     - 0.93669 fF
     - met on the schematic
     - fs_cold.replica.access.clamp_startup
   * - replica read path
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - replica_fall
     - 398.21 mV
     - met on the schematic
     - ss_fast_passives.replica.access.clamp_startup
   * - replica read path
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - replica_cap_match
     - 1.0418 fF
     - met on the schematic
     - ss_fast_passives.replica.access.clamp_startup
   * - replica read path
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - replica_fall
     - 460.07 mV
     - met on the schematic
     - ff_slow_passives.replica.access.clamp_startup
   * - replica read path
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - replica_cap_match
     - 1.0582 fF
     - met on the schematic
     - ff_slow_passives.replica.access.clamp_startup
   * - whole macro
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - read_access
     - 3.2993 ns
     - met on the schematic
     - ss_hot.replica.access.clamp_startup
   * - whole macro
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - read_access
     - 1.3828 ns
     - met on the schematic
     - ff_cold.replica.access.clamp_startup
   * - whole macro
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - read_access
     - 2.1801 ns
     - met on the schematic
     - ff_hot_low.replica.access.clamp_startup
   * - whole macro
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - read_access
     - 1.917 ns
     - met on the schematic
     - ss_cold_high.replica.access.clamp_startup
   * - whole macro
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - read_access
     - 2.6871 ns
     - met on the schematic
     - sf_hot.replica.access.clamp_startup
   * - whole macro
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - read_access
     - 2.4983 ns
     - met on the schematic
     - fs_cold.replica.access.clamp_startup
   * - whole macro
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - read_access
     - 3.0962 ns
     - met on the schematic
     - ss_fast_passives.replica.access.clamp_startup
   * - whole macro
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - read_access
     - 1.6238 ns
     - met on the schematic
     - ff_slow_passives.replica.access.clamp_startup
   * - read path, model
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - model_access
     - 3.221 ns
     - met on the schematic
     - ss_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - model_access
     - 1.347 ns
     - met on the schematic
     - ff_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - model_access
     - 2.119 ns
     - met on the schematic
     - ff_hot_low.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - model_access
     - 1.872 ns
     - met on the schematic
     - ss_cold_high.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - model_access
     - 2.611 ns
     - met on the schematic
     - sf_hot.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - model_access
     - 2.421 ns
     - met on the schematic
     - fs_cold.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - model_access
     - 3.03 ns
     - met on the schematic
     - ss_fast_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - model_read_margin_chain
     - 45 mV
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
   * - read path, model
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - model_access
     - 1.573 ns
     - met on the schematic
     - ff_slow_passives.hold_snm.write_margin.latch_noise.sa_offset.clamp.model
