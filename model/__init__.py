# tafnotch model and measurements
