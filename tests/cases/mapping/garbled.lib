/* Hand-written garbled library: the inverter group is not closed */
library ("mapping_case") {
  cell ("inv") {
    area : 1;
    pin ("A") {
      direction : "input";
    
  cell (
