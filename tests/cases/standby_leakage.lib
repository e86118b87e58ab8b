library (standby_leakage) {
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  cell (sg13g2_inv_1) {
    cell_leakage_power : 2.0;
    leakage_power () {
      value : 1.0;
      when : "!A&Y";
    }
    leakage_power () {
      value : 3.0;
      when : "A&!Y";
    }
  }
  cell (sg13g2_nand2_1) {
    cell_leakage_power : 5.0;
    leakage_power () {
      value : 4.0;
      when : "(!A * !B)";
    }
    leakage_power () {
      value : 6.0;
      when : "A B'";
    }
    leakage_power () {
      value : 7.0;
      when : "!A&B | A&B";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    cell_leakage_power : 10.0;
    leakage_power () {
      value : 12.0;
      when : "!CLK&!D&RESET_B&!Q";
    }
  }
  cell (sg13g2_tiehi) {
    cell_leakage_power : 0.5;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
}
