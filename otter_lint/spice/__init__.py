# Circuit simulation
