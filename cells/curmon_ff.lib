/* curmon_ff.lib: Liberty view of curmon at ff, 125 C, 1.32 V, written by flow/liberty.tcl
   (make liberty) from ngspice on the benches' circuit (bench/curmon_lib.tcl), netlist
   curmon.spice; do not edit by hand.

   ALARM is an ASYNCHRONOUS output: it follows the supply current through VDD_IN -> VDD_OUT,
   no input pin, so there is no timing arc. Measured drive (ALARM loaded by C_L; transition
   20..80 % of VDD; delay from the 1 -> 40 mA load step (rise) or the 40 -> 1 mA release (fall)
   to ALARM at 50 %):
     C_L (pF)   rise (ns)   fall (ns)   step->rise (ns)   release->fall (ns)
        0.000       9.879       2.003             104.6                 93.3
        0.010      10.135       2.094             104.9                 93.4
        0.050      11.111       2.465             106.0                 93.7
        0.200      14.309       3.871             109.6                 94.7
   max_capacitance is the largest load measured; max_transition the slowest edge at it.
   IREF is an analog current input (the bias reference; the benches' source: Iref iref 0 DC 5e-6).
   Pin capacitance: C = Im(Y)/(2 pi f), Y = 1/v(pin) for a unit AC current into the pin (a source
   of its own) at 1 MHz, at the transient's starting state (1 mA load, ALARM low, no C_L);
   IREF's conductance Re(Y) = 33.87 uS (it is a mirror's input, not a capacitor alone).
*/
library (curmon_ff_125C_1v32) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1.0 ;
  nom_temperature : 125 ;
  nom_voltage : 1.32 ;
  operating_conditions (ff_125C_1v32) {
    process : 1.0 ;
    temperature : 125 ;
    voltage : 1.32 ;
  }
  default_operating_conditions : ff_125C_1v32 ;
  voltage_map (VDD_IN, 1.32) ;
  voltage_map (VDD_OUT, 1.32) ;
  voltage_map (VSS, 0.0) ;
  cell (curmon) {
    area : 13075.569 ;
    is_macro_cell : true ;
    dont_touch : true ;
    dont_use : true ;
    cell_leakage_power : 15825.216 ;
    pg_pin (VDD_IN) {
      pg_type : primary_power ;
      voltage_name : VDD_IN ;
      direction : input ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
      direction : input ;
    }
    pg_pin (VDD_OUT) {
      pg_type : internal_power ;
      voltage_name : VDD_OUT ;
      direction : output ;
    }
    pin (IREF) {
      direction : input ;
      capacitance : 0.5466 ;
      related_power_pin : VDD_IN ;
      related_ground_pin : VSS ;
    }
    pin (ALARM) {
      direction : output ;
      capacitance : 0.2089 ;
      max_capacitance : 0.200 ;
      max_transition : 14.309 ;
      related_power_pin : VDD_IN ;
      related_ground_pin : VSS ;
    }
  }
}
