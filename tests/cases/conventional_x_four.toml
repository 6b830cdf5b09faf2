# A sizing that held x at 4, not at the conventional 5
block = "sensor_buffer_conventional"
topology = "miller"
conventional_x = 4.0
