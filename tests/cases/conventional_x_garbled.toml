# A conventional sizing whose held x is not a number
block = "sensor_buffer_conventional"
topology = "miller"
conventional_x = "five"
