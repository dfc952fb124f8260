# tafnotch measurements
