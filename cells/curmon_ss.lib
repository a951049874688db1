/* curmon_ss.lib: Liberty view of curmon at ss, -40 C, 1.08 V, written by flow/liberty.tcl
   (make liberty) from ngspice on the benches' circuit (bench/curmon_lib.tcl), netlist
   curmon.spice; do not edit by hand.

   ALARM is an ASYNCHRONOUS output: it follows the supply current through VDD_IN -> VDD_OUT,
   no input pin, so there is no timing arc. Measured drive (ALARM loaded by C_L; transition
   20..80 % of VDD; delay from the 1 -> 40 mA load step (rise) or the 40 -> 1 mA release (fall)
   to ALARM at 50 %):
     C_L (pF)   rise (ns)   fall (ns)   step->rise (ns)   release->fall (ns)
        0.000      14.559       3.343              92.3                 83.9
        0.010      14.993       3.452              92.9                 84.0
        0.050      16.730       3.887              94.8                 84.5
        0.200      23.355       5.589             101.6                 86.1
   max_capacitance is the largest load measured; max_transition the slowest edge at it.
   IREF is an analog current input (the bias reference; the benches' source: Iref iref 0 DC 5e-6).
   Pin capacitance: C = Im(Y)/(2 pi f), Y = 1/v(pin) for a unit AC current into the pin (a source
   of its own) at 1 MHz, at the transient's starting state (1 mA load, ALARM low, no C_L);
   IREF's conductance Re(Y) = 36.56 uS (it is a mirror's input, not a capacitor alone).
*/
library (curmon_ss_n40C_1v08) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1.0 ;
  nom_temperature : -40 ;
  nom_voltage : 1.08 ;
  operating_conditions (ss_n40C_1v08) {
    process : 1.0 ;
    temperature : -40 ;
    voltage : 1.08 ;
  }
  default_operating_conditions : ss_n40C_1v08 ;
  voltage_map (VDD_IN, 1.08) ;
  voltage_map (VDD_OUT, 1.08) ;
  voltage_map (VSS, 0.0) ;
  cell (curmon) {
    area : 13075.569 ;
    is_macro_cell : true ;
    dont_touch : true ;
    dont_use : true ;
    cell_leakage_power : 11506.644 ;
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
      capacitance : 0.3313 ;
      related_power_pin : VDD_IN ;
      related_ground_pin : VSS ;
    }
    pin (ALARM) {
      direction : output ;
      capacitance : 0.2090 ;
      max_capacitance : 0.200 ;
      max_transition : 23.355 ;
      related_power_pin : VDD_IN ;
      related_ground_pin : VSS ;
    }
  }
}
