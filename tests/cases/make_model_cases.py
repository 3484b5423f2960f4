"""Damaged sweep files for the margin model's tests."""
import numpy as np

# Build a clean read triangle at 0.665 V
time_axis = np.linspace(0, 20, 201)
vin = np.where(time_axis <= 10, time_axis / 10 * 0.665, (20 - time_axis) / 10 * 0.665)
threshold = np.where(time_axis <= 10, 0.40, 0.25)
vout = 0.665 / (1 + np.exp((vin - threshold) / 0.01))
rows = np.column_stack([time_axis, vin, vout])


def save(name, note, data, garbled=None):
    print(f"writing {name}")
    with open(name, "w") as stream:
        stream.write(f"time v(in) v(q)  test input made by make_model_cases.py: {note}\n")
        for index, row in enumerate(data):
            if garbled and index == garbled[0]:
                stream.write(garbled[1] + "\n")
                continue
            stream.write(" ".join(f"{value:.7e}" for value in row) + "\n")


# Write the stopped and the garbled copy
save("model_half_truncated.txt", "a read triangle at 0.665 V that stops at 0.40 V", rows[time_axis <= 6.0])
save("model_half_garbled.txt", "a read triangle at 0.665 V with one garbled row", rows,
     (120, "1.2000000e+01 4.5220000e-01 nan?"))
