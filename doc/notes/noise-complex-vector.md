# Noise bench: complex vector in the record

## 1 What failed

The first noise run (`signoff sim signoff/liaripple.toml noise --corner tt`) stopped in the post script with a
density that was not a number.

## 2 Cause

In the .ac plot every vector is complex unless it is made real. The constant sense_ohm was written by wrdata as two
columns under one name, real and imaginary, and the reader kept the second (zero), so the ring's current noise was
divided by zero.

## 3 Fix

The deck takes the magnitude of that vector, and the record reader now refuses a vector name that stands twice.
