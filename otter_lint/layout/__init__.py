# Layout generator
