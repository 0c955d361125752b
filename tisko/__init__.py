"""tisko: sizing and layout of the VTC of a TDC-assisted SAR ADC on sky130."""
