# tafnotch model and trim pick
