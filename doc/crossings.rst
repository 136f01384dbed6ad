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
     - ss_hot
   * - bitcell
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - hold_snm
     - 238.61 mV
     - met on the schematic
     - ff_cold
   * - bitcell
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - hold_snm
     - 198.97 mV
     - met on the schematic
     - ff_hot_low
   * - bitcell
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - hold_snm
     - 242.32 mV
     - met on the schematic
     - ss_cold_high
   * - bitcell
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - hold_snm
     - 217.04 mV
     - met on the schematic
     - sf_hot
   * - bitcell
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - hold_snm
     - 217.32 mV
     - met on the schematic
     - fs_cold
   * - bitcell
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - hold_snm
     - 242.32 mV
     - met on the schematic
     - ss_fast_passives
   * - bitcell
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - hold_snm
     - 198.97 mV
     - met on the schematic
     - ff_slow_passives
   * - bitcell
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - write_margin
     - 364.25 mV
     - met on the schematic
     - ss_hot
   * - bitcell
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - write_margin
     - 586.73 mV
     - met on the schematic
     - ff_cold
   * - bitcell
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - write_margin
     - 486.39 mV
     - met on the schematic
     - ff_hot_low
   * - bitcell
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - write_margin
     - 455.33 mV
     - met on the schematic
     - ss_cold_high
   * - bitcell
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - write_margin
     - 377.5 mV
     - met on the schematic
     - sf_hot
   * - bitcell
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - write_margin
     - 395.6 mV
     - met on the schematic
     - fs_cold
   * - bitcell
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - write_margin
     - 291.57 mV
     - met on the schematic
     - ss_fast_passives
   * - bitcell
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - write_margin
     - 665.77 mV
     - met on the schematic
     - ff_slow_passives
   * - bitcell inverter
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - snm_to_noise
     - 80.8
     - met on the schematic
     - ss_hot
   * - bitcell inverter
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - snm_to_noise
     - 107.5
     - met on the schematic
     - ff_cold
   * - bitcell inverter
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - snm_to_noise
     - 76.14
     - met on the schematic
     - ff_hot_low
   * - bitcell inverter
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - snm_to_noise
     - 103.3
     - met on the schematic
     - ss_cold_high
   * - bitcell inverter
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - snm_to_noise
     - 78.13
     - met on the schematic
     - sf_hot
   * - bitcell inverter
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - snm_to_noise
     - 98.94
     - met on the schematic
     - fs_cold
   * - bitcell inverter
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - snm_to_noise
     - 103.3
     - met on the schematic
     - ss_fast_passives
   * - bitcell inverter
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - snm_to_noise
     - 76.14
     - met on the schematic
     - ff_slow_passives
   * - sense amplifier
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - sa_offset
     - 5.1391 mV
     - met on the schematic
     - ss_hot
   * - sense amplifier
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - sa_offset
     - 5.6404 mV
     - met on the schematic
     - ff_cold
   * - sense amplifier
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - sa_offset
     - 5.779 mV
     - met on the schematic
     - ff_hot_low
   * - sense amplifier
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - sa_offset
     - 5.1249 mV
     - met on the schematic
     - ss_cold_high
   * - sense amplifier
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - sa_offset
     - 5.302 mV
     - met on the schematic
     - sf_hot
   * - sense amplifier
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - sa_offset
     - 5.1093 mV
     - met on the schematic
     - fs_cold
   * - sense amplifier
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - sa_offset
     - 4.8771 mV
     - met on the schematic
     - ss_fast_passives
   * - sense amplifier
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - sa_offset
     - 6.3147 mV
     - met on the schematic
     - ff_slow_passives
   * - power switch
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - clamp_mismatch
     - 0.77935 V
     - met on the schematic
     - ss_hot
   * - power switch
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - clamp_mismatch
     - 0.90217 V
     - met on the schematic
     - ff_cold
   * - power switch
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - clamp_mismatch
     - 0.63219 V
     - met on the schematic
     - ff_hot_low
   * - power switch
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - clamp_mismatch
     - 0.96234 V
     - met on the schematic
     - ss_cold_high
   * - power switch
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - clamp_mismatch
     - 0.6898 V
     - met on the schematic
     - sf_hot
   * - power switch
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - clamp_mismatch
     - 0.82073 V
     - met on the schematic
     - fs_cold
   * - power switch
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - clamp_mismatch
     - 0.79186 V
     - met on the schematic
     - ss_fast_passives
   * - power switch
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - clamp_mismatch
     - 0.76051 V
     - met on the schematic
     - ff_slow_passives
   * - power switch
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - clamp_startup
     - 0.7906 V
     - met on the schematic
     - ss_hot.clamp_startup
   * - power switch
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - clamp_startup
     - 0.9117 V
     - met on the schematic
     - ff_cold.clamp_startup
   * - power switch
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - clamp_startup
     - 0.6448 V
     - met on the schematic
     - ff_hot_low.clamp_startup
   * - power switch
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - clamp_startup
     - 0.9678 V
     - met on the schematic
     - ss_cold_high.clamp_startup
   * - power switch
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - clamp_startup
     - 0.7 V
     - met on the schematic
     - sf_hot.clamp_startup
   * - power switch
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - clamp_startup
     - 0.8296 V
     - met on the schematic
     - fs_cold.clamp_startup
   * - power switch
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - clamp_startup
     - 0.7948 V
     - met on the schematic
     - ss_fast_passives.clamp_startup
   * - power switch
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - clamp_startup
     - 0.7734 V
     - met on the schematic
     - ff_slow_passives.clamp_startup
   * - whole macro
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - read_access
     - 3.3209 ns
     - met on the schematic
     - ss_hot
   * - whole macro
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - read_access
     - 1.4236 ns
     - met on the schematic
     - ff_cold
   * - whole macro
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - read_access
     - 2.2947 ns
     - met on the schematic
     - ff_hot_low
   * - whole macro
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - read_access
     - 1.8966 ns
     - met on the schematic
     - ss_cold_high
   * - whole macro
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - read_access
     - 2.7563 ns
     - met on the schematic
     - sf_hot
   * - whole macro
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - read_access
     - 2.3559 ns
     - met on the schematic
     - fs_cold
   * - whole macro
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - read_access
     - 2.8903 ns
     - met on the schematic
     - ss_fast_passives
   * - whole macro
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - read_access
     - 1.7675 ns
     - met on the schematic
     - ff_slow_passives
   * - read path, model
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ss_hot.model
   * - read path, model
     - slow and hot (ss, 1.08 V, 85 C, passives wcs)
     - model_access
     - 3.205 ns
     - met on the schematic
     - ss_hot.model
   * - read path, model
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ff_cold.model
   * - read path, model
     - fast and cold (ff, 1.32 V, -40 C, passives bcs)
     - model_access
     - 1.384 ns
     - met on the schematic
     - ff_cold.model
   * - read path, model
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ff_hot_low.model
   * - read path, model
     - fast and hot at 1.08 V (ff, 1.08 V, 85 C, passives bcs)
     - model_access
     - 2.227 ns
     - met on the schematic
     - ff_hot_low.model
   * - read path, model
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ss_cold_high.model
   * - read path, model
     - slow at 1.32 V and -40 C (ss, 1.32 V, -40 C, passives wcs)
     - model_access
     - 1.848 ns
     - met on the schematic
     - ss_cold_high.model
   * - read path, model
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - sf_hot.model
   * - read path, model
     - sf at 85 C (sf, 1.08 V, 85 C, passives typ)
     - model_access
     - 2.675 ns
     - met on the schematic
     - sf_hot.model
   * - read path, model
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - fs_cold.model
   * - read path, model
     - fs at -40 C (fs, 1.08 V, -40 C, passives typ)
     - model_access
     - 2.271 ns
     - met on the schematic
     - fs_cold.model
   * - read path, model
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ss_fast_passives.model
   * - read path, model
     - slow MOS, fast resistors and capacitors (ss, 1.08 V, -40 C, passives bcs)
     - model_access
     - 2.808 ns
     - met on the schematic
     - ss_fast_passives.model
   * - read path, model
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - model_read_margin
     - 45 mV
     - met on the schematic
     - ff_slow_passives.model
   * - read path, model
     - fast MOS, slow resistors and capacitors (ff, 1.32 V, 85 C, passives wcs)
     - model_access
     - 1.721 ns
     - met on the schematic
     - ff_slow_passives.model
