# sensor_buffer, written by ondel build from the sizing.toml of ondel size; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sensor_buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sensor_buffer 0.000 0.000 ;
  SIZE 135.420 BY 86.120 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 73.010 1.000 73.270 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 72.550 1.000 72.810 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 134.420 17.160 135.420 17.420 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 85.520 135.420 86.120 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 135.420 0.600 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 6.800 1.000 122.390 1.290 ;
      RECT 6.800 1.290 7.090 7.560 ;
      RECT 122.100 1.290 122.390 7.850 ;
      RECT 7.780 1.920 7.950 6.920 ;
      RECT 12.060 1.920 12.230 6.920 ;
      RECT 13.150 1.920 13.320 6.920 ;
      RECT 17.430 1.920 17.600 6.920 ;
      RECT 21.710 1.920 21.880 6.920 ;
      RECT 25.990 1.920 26.160 6.920 ;
      RECT 30.270 1.920 30.440 6.920 ;
      RECT 34.550 1.920 34.720 6.920 ;
      RECT 38.830 1.920 39.000 6.920 ;
      RECT 43.110 1.920 43.280 6.920 ;
      RECT 47.390 1.920 47.560 6.920 ;
      RECT 51.670 1.920 51.840 6.920 ;
      RECT 55.950 1.920 56.120 6.920 ;
      RECT 60.230 1.920 60.400 6.920 ;
      RECT 64.510 1.920 64.680 6.920 ;
      RECT 68.790 1.920 68.960 6.920 ;
      RECT 73.070 1.920 73.240 6.920 ;
      RECT 77.350 1.920 77.520 6.920 ;
      RECT 81.630 1.920 81.800 6.920 ;
      RECT 85.910 1.920 86.080 6.920 ;
      RECT 90.190 1.920 90.360 6.920 ;
      RECT 94.470 1.920 94.640 6.920 ;
      RECT 98.750 1.920 98.920 6.920 ;
      RECT 103.030 1.920 103.200 6.920 ;
      RECT 107.310 1.920 107.480 6.920 ;
      RECT 111.590 1.920 111.760 6.920 ;
      RECT 115.870 1.920 116.040 6.920 ;
      RECT 116.960 1.920 117.130 6.920 ;
      RECT 121.240 1.920 121.410 6.920 ;
      RECT 7.720 7.155 12.290 7.325 ;
      RECT 13.090 7.155 116.100 7.325 ;
      RECT 116.900 7.155 121.470 7.325 ;
      RECT 6.800 7.560 122.100 7.850 ;
      RECT 6.800 9.450 120.210 9.740 ;
      RECT 6.800 9.740 7.090 16.010 ;
      RECT 119.920 9.740 120.210 16.300 ;
      RECT 7.780 10.370 7.950 15.370 ;
      RECT 12.060 10.370 12.230 15.370 ;
      RECT 16.340 10.370 16.510 15.370 ;
      RECT 20.620 10.370 20.790 15.370 ;
      RECT 24.900 10.370 25.070 15.370 ;
      RECT 29.180 10.370 29.350 15.370 ;
      RECT 33.460 10.370 33.630 15.370 ;
      RECT 37.740 10.370 37.910 15.370 ;
      RECT 42.020 10.370 42.190 15.370 ;
      RECT 46.300 10.370 46.470 15.370 ;
      RECT 50.580 10.370 50.750 15.370 ;
      RECT 54.860 10.370 55.030 15.370 ;
      RECT 59.140 10.370 59.310 15.370 ;
      RECT 63.420 10.370 63.590 15.370 ;
      RECT 67.700 10.370 67.870 15.370 ;
      RECT 71.980 10.370 72.150 15.370 ;
      RECT 76.260 10.370 76.430 15.370 ;
      RECT 80.540 10.370 80.710 15.370 ;
      RECT 84.820 10.370 84.990 15.370 ;
      RECT 89.100 10.370 89.270 15.370 ;
      RECT 93.380 10.370 93.550 15.370 ;
      RECT 97.660 10.370 97.830 15.370 ;
      RECT 101.940 10.370 102.110 15.370 ;
      RECT 106.220 10.370 106.390 15.370 ;
      RECT 110.500 10.370 110.670 15.370 ;
      RECT 114.780 10.370 114.950 15.370 ;
      RECT 119.060 10.370 119.230 15.370 ;
      RECT 7.720 15.605 119.290 15.775 ;
      RECT 6.800 16.010 119.920 16.300 ;
      RECT 6.800 17.900 120.210 18.190 ;
      RECT 6.800 18.190 7.090 24.460 ;
      RECT 119.920 18.190 120.210 24.750 ;
      RECT 7.780 18.820 7.950 23.820 ;
      RECT 12.060 18.820 12.230 23.820 ;
      RECT 16.340 18.820 16.510 23.820 ;
      RECT 20.620 18.820 20.790 23.820 ;
      RECT 24.900 18.820 25.070 23.820 ;
      RECT 29.180 18.820 29.350 23.820 ;
      RECT 33.460 18.820 33.630 23.820 ;
      RECT 37.740 18.820 37.910 23.820 ;
      RECT 42.020 18.820 42.190 23.820 ;
      RECT 46.300 18.820 46.470 23.820 ;
      RECT 50.580 18.820 50.750 23.820 ;
      RECT 54.860 18.820 55.030 23.820 ;
      RECT 59.140 18.820 59.310 23.820 ;
      RECT 63.420 18.820 63.590 23.820 ;
      RECT 67.700 18.820 67.870 23.820 ;
      RECT 71.980 18.820 72.150 23.820 ;
      RECT 76.260 18.820 76.430 23.820 ;
      RECT 80.540 18.820 80.710 23.820 ;
      RECT 84.820 18.820 84.990 23.820 ;
      RECT 89.100 18.820 89.270 23.820 ;
      RECT 93.380 18.820 93.550 23.820 ;
      RECT 97.660 18.820 97.830 23.820 ;
      RECT 101.940 18.820 102.110 23.820 ;
      RECT 106.220 18.820 106.390 23.820 ;
      RECT 110.500 18.820 110.670 23.820 ;
      RECT 114.780 18.820 114.950 23.820 ;
      RECT 119.060 18.820 119.230 23.820 ;
      RECT 7.720 24.055 119.290 24.225 ;
      RECT 6.800 24.460 119.920 24.750 ;
      RECT 6.800 26.730 128.950 27.020 ;
      RECT 6.800 27.020 7.090 33.290 ;
      RECT 128.660 27.020 128.950 33.580 ;
      RECT 7.780 27.650 7.950 32.650 ;
      RECT 12.060 27.650 12.230 32.650 ;
      RECT 16.340 27.650 16.510 32.650 ;
      RECT 20.620 27.650 20.790 32.650 ;
      RECT 24.900 27.650 25.070 32.650 ;
      RECT 29.180 27.650 29.350 32.650 ;
      RECT 33.460 27.650 33.630 32.650 ;
      RECT 37.740 27.650 37.910 32.650 ;
      RECT 42.020 27.650 42.190 32.650 ;
      RECT 46.300 27.650 46.470 32.650 ;
      RECT 50.580 27.650 50.750 32.650 ;
      RECT 54.860 27.650 55.030 32.650 ;
      RECT 59.140 27.650 59.310 32.650 ;
      RECT 63.420 27.650 63.590 32.650 ;
      RECT 67.700 27.650 67.870 32.650 ;
      RECT 71.980 27.650 72.150 32.650 ;
      RECT 76.260 27.650 76.430 32.650 ;
      RECT 80.540 27.650 80.710 32.650 ;
      RECT 84.820 27.650 84.990 32.650 ;
      RECT 89.100 27.650 89.270 32.650 ;
      RECT 93.380 27.650 93.550 32.650 ;
      RECT 97.660 27.650 97.830 32.650 ;
      RECT 101.940 27.650 102.110 32.650 ;
      RECT 106.220 27.650 106.390 32.650 ;
      RECT 110.500 27.650 110.670 32.650 ;
      RECT 114.780 27.650 114.950 32.650 ;
      RECT 119.060 27.650 119.230 32.650 ;
      RECT 120.150 27.650 120.320 32.650 ;
      RECT 124.430 27.650 124.600 32.650 ;
      RECT 125.520 27.650 125.690 32.650 ;
      RECT 127.800 27.650 127.970 32.650 ;
      RECT 7.720 32.885 119.290 33.055 ;
      RECT 120.090 32.885 124.660 33.055 ;
      RECT 125.460 32.885 128.030 33.055 ;
      RECT 6.800 33.290 128.660 33.580 ;
      RECT 6.800 36.020 127.390 36.310 ;
      RECT 6.800 36.310 7.090 42.580 ;
      RECT 127.100 36.310 127.390 42.870 ;
      RECT 7.780 36.940 7.950 41.940 ;
      RECT 10.060 36.940 10.230 41.940 ;
      RECT 12.340 36.940 12.510 41.940 ;
      RECT 14.620 36.940 14.790 41.940 ;
      RECT 16.900 36.940 17.070 41.940 ;
      RECT 19.180 36.940 19.350 41.940 ;
      RECT 21.460 36.940 21.630 41.940 ;
      RECT 23.740 36.940 23.910 41.940 ;
      RECT 26.020 36.940 26.190 41.940 ;
      RECT 27.110 36.940 27.280 41.940 ;
      RECT 29.390 36.940 29.560 41.940 ;
      RECT 31.670 36.940 31.840 41.940 ;
      RECT 33.950 36.940 34.120 41.940 ;
      RECT 36.230 36.940 36.400 41.940 ;
      RECT 38.510 36.940 38.680 41.940 ;
      RECT 40.790 36.940 40.960 41.940 ;
      RECT 43.070 36.940 43.240 41.940 ;
      RECT 45.350 36.940 45.520 41.940 ;
      RECT 47.630 36.940 47.800 41.940 ;
      RECT 49.910 36.940 50.080 41.940 ;
      RECT 52.190 36.940 52.360 41.940 ;
      RECT 54.470 36.940 54.640 41.940 ;
      RECT 56.750 36.940 56.920 41.940 ;
      RECT 59.030 36.940 59.200 41.940 ;
      RECT 61.310 36.940 61.480 41.940 ;
      RECT 63.590 36.940 63.760 41.940 ;
      RECT 65.870 36.940 66.040 41.940 ;
      RECT 68.150 36.940 68.320 41.940 ;
      RECT 70.430 36.940 70.600 41.940 ;
      RECT 72.710 36.940 72.880 41.940 ;
      RECT 74.990 36.940 75.160 41.940 ;
      RECT 77.270 36.940 77.440 41.940 ;
      RECT 78.360 36.940 78.530 41.940 ;
      RECT 80.640 36.940 80.810 41.940 ;
      RECT 82.920 36.940 83.090 41.940 ;
      RECT 85.200 36.940 85.370 41.940 ;
      RECT 87.480 36.940 87.650 41.940 ;
      RECT 89.760 36.940 89.930 41.940 ;
      RECT 92.040 36.940 92.210 41.940 ;
      RECT 94.320 36.940 94.490 41.940 ;
      RECT 96.600 36.940 96.770 41.940 ;
      RECT 98.880 36.940 99.050 41.940 ;
      RECT 101.160 36.940 101.330 41.940 ;
      RECT 103.440 36.940 103.610 41.940 ;
      RECT 105.720 36.940 105.890 41.940 ;
      RECT 108.000 36.940 108.170 41.940 ;
      RECT 110.280 36.940 110.450 41.940 ;
      RECT 112.560 36.940 112.730 41.940 ;
      RECT 114.840 36.940 115.010 41.940 ;
      RECT 117.120 36.940 117.290 41.940 ;
      RECT 119.400 36.940 119.570 41.940 ;
      RECT 121.680 36.940 121.850 41.940 ;
      RECT 123.960 36.940 124.130 41.940 ;
      RECT 126.240 36.940 126.410 41.940 ;
      RECT 7.720 42.175 26.250 42.345 ;
      RECT 27.050 42.175 77.500 42.345 ;
      RECT 78.300 42.175 126.470 42.345 ;
      RECT 6.800 42.580 127.100 42.870 ;
      RECT 6.800 45.310 64.920 45.600 ;
      RECT 6.800 45.600 7.090 56.870 ;
      RECT 64.630 45.600 64.920 57.160 ;
      RECT 62.490 46.225 62.660 47.235 ;
      RECT 63.770 46.225 63.940 47.235 ;
      RECT 7.780 46.230 7.950 51.230 ;
      RECT 10.060 46.230 10.230 51.230 ;
      RECT 12.340 46.230 12.510 51.230 ;
      RECT 14.620 46.230 14.790 51.230 ;
      RECT 16.900 46.230 17.070 51.230 ;
      RECT 19.180 46.230 19.350 51.230 ;
      RECT 21.460 46.230 21.630 51.230 ;
      RECT 23.740 46.230 23.910 51.230 ;
      RECT 26.020 46.230 26.190 51.230 ;
      RECT 28.300 46.230 28.470 51.230 ;
      RECT 30.580 46.230 30.750 51.230 ;
      RECT 32.860 46.230 33.030 51.230 ;
      RECT 35.140 46.230 35.310 51.230 ;
      RECT 37.420 46.230 37.590 51.230 ;
      RECT 39.700 46.230 39.870 51.230 ;
      RECT 41.980 46.230 42.150 51.230 ;
      RECT 44.260 46.230 44.430 51.230 ;
      RECT 46.540 46.230 46.710 51.230 ;
      RECT 48.820 46.230 48.990 51.230 ;
      RECT 51.100 46.230 51.270 51.230 ;
      RECT 53.380 46.230 53.550 51.230 ;
      RECT 55.660 46.230 55.830 51.230 ;
      RECT 56.750 46.230 56.920 51.230 ;
      RECT 59.030 46.230 59.200 51.230 ;
      RECT 60.120 46.230 60.290 56.230 ;
      RECT 61.400 46.230 61.570 56.230 ;
      RECT 62.430 47.465 64.000 47.635 ;
      RECT 7.720 51.465 55.890 51.635 ;
      RECT 56.690 51.465 59.260 51.635 ;
      RECT 60.060 56.465 61.630 56.635 ;
      RECT 6.800 56.870 64.630 57.160 ;
      RECT 6.800 59.600 131.620 59.930 ;
      RECT 6.800 59.930 7.130 62.300 ;
      RECT 131.290 59.930 131.620 62.630 ;
      RECT 7.610 60.410 9.770 61.820 ;
      RECT 18.000 60.410 20.160 61.820 ;
      RECT 21.520 60.410 23.680 61.820 ;
      RECT 128.650 60.410 130.810 61.820 ;
      RECT 6.800 62.300 131.290 62.630 ;
      RECT 6.800 65.530 59.780 65.820 ;
      RECT 61.380 65.530 97.950 65.820 ;
      RECT 6.800 65.820 7.090 71.090 ;
      RECT 59.490 65.820 59.780 71.380 ;
      RECT 61.380 65.820 61.670 71.860 ;
      RECT 97.660 65.820 97.950 72.150 ;
      RECT 7.780 66.415 7.950 70.485 ;
      RECT 10.060 66.415 10.230 70.485 ;
      RECT 11.150 66.415 11.320 70.485 ;
      RECT 13.430 66.415 13.600 70.485 ;
      RECT 15.710 66.415 15.880 70.485 ;
      RECT 16.800 66.415 16.970 70.485 ;
      RECT 19.080 66.415 19.250 70.485 ;
      RECT 21.360 66.415 21.530 70.485 ;
      RECT 22.450 66.415 22.620 70.485 ;
      RECT 24.730 66.415 24.900 70.485 ;
      RECT 27.010 66.415 27.180 70.485 ;
      RECT 28.100 66.415 28.270 70.485 ;
      RECT 30.380 66.415 30.550 70.485 ;
      RECT 32.660 66.415 32.830 70.485 ;
      RECT 33.750 66.415 33.920 70.485 ;
      RECT 36.030 66.415 36.200 70.485 ;
      RECT 38.310 66.415 38.480 70.485 ;
      RECT 39.400 66.415 39.570 70.485 ;
      RECT 41.680 66.415 41.850 70.485 ;
      RECT 43.960 66.415 44.130 70.485 ;
      RECT 45.050 66.415 45.220 70.485 ;
      RECT 47.330 66.415 47.500 70.485 ;
      RECT 49.610 66.415 49.780 70.485 ;
      RECT 50.700 66.415 50.870 70.485 ;
      RECT 52.980 66.415 53.150 70.485 ;
      RECT 55.260 66.415 55.430 70.485 ;
      RECT 56.350 66.415 56.520 70.485 ;
      RECT 58.630 66.415 58.800 70.485 ;
      RECT 62.360 66.450 62.530 70.620 ;
      RECT 63.640 66.450 63.810 70.620 ;
      RECT 64.730 66.450 64.900 70.620 ;
      RECT 66.010 66.450 66.180 70.620 ;
      RECT 67.290 66.450 67.460 70.620 ;
      RECT 68.380 66.450 68.550 70.620 ;
      RECT 69.660 66.450 69.830 70.620 ;
      RECT 70.940 66.450 71.110 70.620 ;
      RECT 72.030 66.450 72.200 70.620 ;
      RECT 73.310 66.450 73.480 70.620 ;
      RECT 74.590 66.450 74.760 70.620 ;
      RECT 75.680 66.450 75.850 70.620 ;
      RECT 76.960 66.450 77.130 70.620 ;
      RECT 78.240 66.450 78.410 70.620 ;
      RECT 79.330 66.450 79.500 70.620 ;
      RECT 80.610 66.450 80.780 70.620 ;
      RECT 81.890 66.450 82.060 70.620 ;
      RECT 82.980 66.450 83.150 70.620 ;
      RECT 84.260 66.450 84.430 70.620 ;
      RECT 85.540 66.450 85.710 70.620 ;
      RECT 86.630 66.450 86.800 70.620 ;
      RECT 87.910 66.450 88.080 70.620 ;
      RECT 89.000 66.450 89.170 71.220 ;
      RECT 89.780 66.450 89.950 71.220 ;
      RECT 90.560 66.450 90.730 71.220 ;
      RECT 91.340 66.450 91.510 71.220 ;
      RECT 92.120 66.450 92.290 71.220 ;
      RECT 92.900 66.450 93.070 71.220 ;
      RECT 93.680 66.450 93.850 71.220 ;
      RECT 94.460 66.450 94.630 71.220 ;
      RECT 95.240 66.450 95.410 71.220 ;
      RECT 96.020 66.450 96.190 71.220 ;
      RECT 96.800 66.450 96.970 71.220 ;
      RECT 7.720 70.685 10.290 70.855 ;
      RECT 11.090 70.685 15.940 70.855 ;
      RECT 16.740 70.685 21.590 70.855 ;
      RECT 22.390 70.685 27.240 70.855 ;
      RECT 28.040 70.685 32.890 70.855 ;
      RECT 33.690 70.685 38.540 70.855 ;
      RECT 39.340 70.685 44.190 70.855 ;
      RECT 44.990 70.685 49.840 70.855 ;
      RECT 50.640 70.685 55.490 70.855 ;
      RECT 56.290 70.685 58.860 70.855 ;
      RECT 62.300 70.855 63.870 71.025 ;
      RECT 64.670 70.855 67.520 71.025 ;
      RECT 68.320 70.855 71.170 71.025 ;
      RECT 71.970 70.855 74.820 71.025 ;
      RECT 75.620 70.855 78.470 71.025 ;
      RECT 79.270 70.855 82.120 71.025 ;
      RECT 82.920 70.855 85.770 71.025 ;
      RECT 86.570 70.855 88.140 71.025 ;
      RECT 6.800 71.090 59.490 71.380 ;
      RECT 88.940 71.455 97.030 71.625 ;
      RECT 61.380 71.860 97.660 72.150 ;
      RECT 6.800 76.430 87.640 76.720 ;
      RECT 6.800 76.720 7.090 82.990 ;
      RECT 87.350 76.720 87.640 83.280 ;
      RECT 7.780 77.350 7.950 82.350 ;
      RECT 12.060 77.350 12.230 82.350 ;
      RECT 13.150 77.350 13.320 82.350 ;
      RECT 17.430 77.350 17.600 82.350 ;
      RECT 21.710 77.350 21.880 82.350 ;
      RECT 22.800 77.350 22.970 82.350 ;
      RECT 27.080 77.350 27.250 82.350 ;
      RECT 31.360 77.350 31.530 82.350 ;
      RECT 32.450 77.350 32.620 82.350 ;
      RECT 36.730 77.350 36.900 82.350 ;
      RECT 41.010 77.350 41.180 82.350 ;
      RECT 42.100 77.350 42.270 82.350 ;
      RECT 46.380 77.350 46.550 82.350 ;
      RECT 47.470 77.350 47.640 77.770 ;
      RECT 59.750 77.350 59.920 77.770 ;
      RECT 60.840 77.350 61.010 77.770 ;
      RECT 73.120 77.350 73.290 77.770 ;
      RECT 74.210 77.350 74.380 77.770 ;
      RECT 86.490 77.350 86.660 77.770 ;
      RECT 47.410 78.005 59.980 78.175 ;
      RECT 60.780 78.005 73.350 78.175 ;
      RECT 74.150 78.005 86.720 78.175 ;
      RECT 7.720 82.585 12.290 82.755 ;
      RECT 13.090 82.585 21.940 82.755 ;
      RECT 22.740 82.585 31.590 82.755 ;
      RECT 32.390 82.585 41.240 82.755 ;
      RECT 42.040 82.585 46.610 82.755 ;
      RECT 6.800 82.990 87.350 83.280 ;
    LAYER met1 ;
      RECT 6.800 1.000 122.390 1.290 ;
      RECT 7.735 1.520 12.275 1.780 ;
      RECT 13.105 1.520 115.825 1.780 ;
      RECT 115.825 1.520 116.085 6.920 ;
      RECT 116.915 1.520 121.455 1.780 ;
      RECT 7.735 1.780 7.995 6.920 ;
      RECT 13.105 1.780 13.365 6.920 ;
      RECT 21.665 1.780 21.925 6.920 ;
      RECT 30.225 1.780 30.485 6.920 ;
      RECT 38.785 1.780 39.045 6.920 ;
      RECT 47.345 1.780 47.605 6.920 ;
      RECT 55.905 1.780 56.165 6.920 ;
      RECT 64.465 1.780 64.725 6.920 ;
      RECT 73.025 1.780 73.285 6.920 ;
      RECT 81.585 1.780 81.845 6.920 ;
      RECT 90.145 1.780 90.405 6.920 ;
      RECT 98.705 1.780 98.965 6.920 ;
      RECT 107.265 1.780 107.525 6.920 ;
      RECT 116.915 1.780 117.175 6.920 ;
      RECT 12.015 1.920 12.275 6.920 ;
      RECT 17.385 1.920 17.645 6.920 ;
      RECT 25.945 1.920 26.205 6.920 ;
      RECT 34.505 1.920 34.765 6.920 ;
      RECT 43.065 1.920 43.325 6.920 ;
      RECT 51.625 1.920 51.885 6.920 ;
      RECT 60.185 1.920 60.445 6.920 ;
      RECT 68.745 1.920 69.005 6.920 ;
      RECT 77.305 1.920 77.565 6.920 ;
      RECT 85.865 1.920 86.125 6.920 ;
      RECT 94.425 1.920 94.685 6.920 ;
      RECT 102.985 1.920 103.245 6.920 ;
      RECT 111.545 1.920 111.805 6.920 ;
      RECT 121.195 1.920 121.455 6.920 ;
      RECT 7.700 7.125 12.310 7.385 ;
      RECT 13.105 7.125 116.085 7.385 ;
      RECT 116.880 7.125 121.490 7.385 ;
      RECT 0.640 8.250 63.665 8.510 ;
      RECT 64.015 8.250 132.980 8.510 ;
      RECT 1.840 8.710 64.755 8.970 ;
      RECT 6.800 9.450 120.210 9.740 ;
      RECT 7.735 9.970 119.015 10.230 ;
      RECT 119.015 9.970 119.275 15.370 ;
      RECT 7.735 10.230 7.995 15.370 ;
      RECT 16.295 10.230 16.555 15.370 ;
      RECT 24.855 10.230 25.115 15.370 ;
      RECT 33.415 10.230 33.675 15.370 ;
      RECT 41.975 10.230 42.235 15.370 ;
      RECT 50.535 10.230 50.795 15.370 ;
      RECT 59.095 10.230 59.355 15.370 ;
      RECT 67.655 10.230 67.915 15.370 ;
      RECT 76.215 10.230 76.475 15.370 ;
      RECT 84.775 10.230 85.035 15.370 ;
      RECT 93.335 10.230 93.595 15.370 ;
      RECT 101.895 10.230 102.155 15.370 ;
      RECT 110.455 10.230 110.715 15.370 ;
      RECT 12.015 10.370 12.275 15.370 ;
      RECT 20.575 10.370 20.835 15.370 ;
      RECT 29.135 10.370 29.395 15.370 ;
      RECT 37.695 10.370 37.955 15.370 ;
      RECT 46.255 10.370 46.515 15.370 ;
      RECT 54.815 10.370 55.075 15.370 ;
      RECT 63.375 10.370 63.635 15.370 ;
      RECT 71.935 10.370 72.195 15.370 ;
      RECT 80.495 10.370 80.755 15.370 ;
      RECT 89.055 10.370 89.315 15.370 ;
      RECT 97.615 10.370 97.875 15.370 ;
      RECT 106.175 10.370 106.435 15.370 ;
      RECT 114.735 10.370 114.995 15.370 ;
      RECT 7.735 15.575 119.275 15.835 ;
      RECT 0.640 16.700 63.245 16.960 ;
      RECT 63.765 16.700 132.980 16.960 ;
      RECT 5.440 17.160 134.420 17.420 ;
      RECT 6.800 17.900 120.210 18.190 ;
      RECT 7.735 18.420 119.015 18.680 ;
      RECT 119.015 18.420 119.275 23.820 ;
      RECT 7.735 18.680 7.995 23.820 ;
      RECT 16.295 18.680 16.555 23.820 ;
      RECT 24.855 18.680 25.115 23.820 ;
      RECT 33.415 18.680 33.675 23.820 ;
      RECT 41.975 18.680 42.235 23.820 ;
      RECT 50.535 18.680 50.795 23.820 ;
      RECT 59.095 18.680 59.355 23.820 ;
      RECT 67.655 18.680 67.915 23.820 ;
      RECT 76.215 18.680 76.475 23.820 ;
      RECT 84.775 18.680 85.035 23.820 ;
      RECT 93.335 18.680 93.595 23.820 ;
      RECT 101.895 18.680 102.155 23.820 ;
      RECT 110.455 18.680 110.715 23.820 ;
      RECT 12.015 18.820 12.275 23.820 ;
      RECT 20.575 18.820 20.835 23.820 ;
      RECT 29.135 18.820 29.395 23.820 ;
      RECT 37.695 18.820 37.955 23.820 ;
      RECT 46.255 18.820 46.515 23.820 ;
      RECT 54.815 18.820 55.075 23.820 ;
      RECT 63.375 18.820 63.635 23.820 ;
      RECT 71.935 18.820 72.195 23.820 ;
      RECT 80.495 18.820 80.755 23.820 ;
      RECT 89.055 18.820 89.315 23.820 ;
      RECT 97.615 18.820 97.875 23.820 ;
      RECT 106.175 18.820 106.435 23.820 ;
      RECT 114.735 18.820 114.995 23.820 ;
      RECT 7.735 24.025 119.275 24.285 ;
      RECT 0.640 25.150 126.905 25.410 ;
      RECT 5.440 25.610 63.665 25.870 ;
      RECT 63.765 26.070 132.980 26.330 ;
      RECT 6.800 26.730 128.950 27.020 ;
      RECT 7.735 27.250 119.015 27.510 ;
      RECT 119.015 27.250 119.275 32.650 ;
      RECT 120.105 27.250 124.645 27.510 ;
      RECT 125.475 27.250 128.015 27.510 ;
      RECT 7.735 27.510 7.995 32.650 ;
      RECT 16.295 27.510 16.555 32.650 ;
      RECT 24.855 27.510 25.115 32.650 ;
      RECT 33.415 27.510 33.675 32.650 ;
      RECT 41.975 27.510 42.235 32.650 ;
      RECT 50.535 27.510 50.795 32.650 ;
      RECT 59.095 27.510 59.355 32.650 ;
      RECT 67.655 27.510 67.915 32.650 ;
      RECT 76.215 27.510 76.475 32.650 ;
      RECT 84.775 27.510 85.035 32.650 ;
      RECT 93.335 27.510 93.595 32.650 ;
      RECT 101.895 27.510 102.155 32.650 ;
      RECT 110.455 27.510 110.715 32.650 ;
      RECT 120.105 27.510 120.365 32.650 ;
      RECT 125.475 27.510 125.735 32.650 ;
      RECT 12.015 27.650 12.275 32.650 ;
      RECT 20.575 27.650 20.835 32.650 ;
      RECT 29.135 27.650 29.395 32.650 ;
      RECT 37.695 27.650 37.955 32.650 ;
      RECT 46.255 27.650 46.515 32.650 ;
      RECT 54.815 27.650 55.075 32.650 ;
      RECT 63.375 27.650 63.635 32.650 ;
      RECT 71.935 27.650 72.195 32.650 ;
      RECT 80.495 27.650 80.755 32.650 ;
      RECT 89.055 27.650 89.315 32.650 ;
      RECT 97.615 27.650 97.875 32.650 ;
      RECT 106.175 27.650 106.435 32.650 ;
      RECT 114.735 27.650 114.995 32.650 ;
      RECT 124.385 27.650 124.645 32.650 ;
      RECT 127.755 27.650 128.015 32.650 ;
      RECT 7.735 32.855 119.275 33.115 ;
      RECT 120.070 32.855 124.680 33.115 ;
      RECT 125.475 32.855 128.015 33.115 ;
      RECT 0.640 33.980 128.045 34.240 ;
      RECT 5.440 34.440 63.665 34.700 ;
      RECT 52.115 34.900 133.580 35.160 ;
      RECT 62.925 35.360 132.980 35.620 ;
      RECT 6.800 36.020 127.390 36.310 ;
      RECT 7.735 36.540 25.975 36.800 ;
      RECT 25.975 36.540 26.235 41.940 ;
      RECT 27.065 36.540 77.225 36.800 ;
      RECT 77.225 36.540 77.485 41.940 ;
      RECT 78.315 36.540 126.455 36.800 ;
      RECT 7.735 36.800 7.995 41.940 ;
      RECT 12.295 36.800 12.555 41.940 ;
      RECT 16.855 36.800 17.115 41.940 ;
      RECT 21.415 36.800 21.675 41.940 ;
      RECT 27.065 36.800 27.325 41.940 ;
      RECT 31.625 36.800 31.885 41.940 ;
      RECT 36.185 36.800 36.445 41.940 ;
      RECT 40.745 36.800 41.005 41.940 ;
      RECT 45.305 36.800 45.565 41.940 ;
      RECT 49.865 36.800 50.125 41.940 ;
      RECT 54.425 36.800 54.685 41.940 ;
      RECT 58.985 36.800 59.245 41.940 ;
      RECT 63.545 36.800 63.805 41.940 ;
      RECT 68.105 36.800 68.365 41.940 ;
      RECT 72.665 36.800 72.925 41.940 ;
      RECT 78.315 36.800 78.575 41.940 ;
      RECT 82.875 36.800 83.135 41.940 ;
      RECT 87.435 36.800 87.695 41.940 ;
      RECT 91.995 36.800 92.255 41.940 ;
      RECT 96.555 36.800 96.815 41.940 ;
      RECT 101.115 36.800 101.375 41.940 ;
      RECT 105.675 36.800 105.935 41.940 ;
      RECT 110.235 36.800 110.495 41.940 ;
      RECT 114.795 36.800 115.055 41.940 ;
      RECT 119.355 36.800 119.615 41.940 ;
      RECT 123.915 36.800 124.175 41.940 ;
      RECT 10.015 36.940 10.275 41.940 ;
      RECT 14.575 36.940 14.835 41.940 ;
      RECT 19.135 36.940 19.395 41.940 ;
      RECT 23.695 36.940 23.955 41.940 ;
      RECT 29.345 36.940 29.605 41.940 ;
      RECT 33.905 36.940 34.165 41.940 ;
      RECT 38.465 36.940 38.725 41.940 ;
      RECT 43.025 36.940 43.285 41.940 ;
      RECT 47.585 36.940 47.845 41.940 ;
      RECT 52.145 36.940 52.405 41.940 ;
      RECT 56.705 36.940 56.965 41.940 ;
      RECT 61.265 36.940 61.525 41.940 ;
      RECT 65.825 36.940 66.085 41.940 ;
      RECT 70.385 36.940 70.645 41.940 ;
      RECT 74.945 36.940 75.205 41.940 ;
      RECT 80.595 36.940 80.855 41.940 ;
      RECT 85.155 36.940 85.415 41.940 ;
      RECT 89.715 36.940 89.975 41.940 ;
      RECT 94.275 36.940 94.535 41.940 ;
      RECT 98.835 36.940 99.095 41.940 ;
      RECT 103.395 36.940 103.655 41.940 ;
      RECT 107.955 36.940 108.215 41.940 ;
      RECT 112.515 36.940 112.775 41.940 ;
      RECT 117.075 36.940 117.335 41.940 ;
      RECT 121.635 36.940 121.895 41.940 ;
      RECT 126.195 36.940 126.455 41.940 ;
      RECT 7.660 42.145 26.310 42.405 ;
      RECT 27.065 42.145 77.485 42.405 ;
      RECT 78.300 42.145 126.470 42.405 ;
      RECT 0.640 43.270 63.375 43.530 ;
      RECT 3.040 43.730 103.685 43.990 ;
      RECT 3.640 44.190 102.545 44.450 ;
      RECT 31.645 44.650 133.580 44.910 ;
      RECT 6.800 45.310 64.920 45.600 ;
      RECT 60.075 45.825 61.615 46.085 ;
      RECT 62.445 45.825 62.705 47.235 ;
      RECT 62.705 45.825 63.985 46.085 ;
      RECT 7.735 45.830 55.875 46.090 ;
      RECT 56.705 45.830 59.245 46.090 ;
      RECT 60.075 46.085 60.335 56.235 ;
      RECT 7.735 46.090 7.995 51.230 ;
      RECT 12.295 46.090 12.555 51.230 ;
      RECT 16.855 46.090 17.115 51.230 ;
      RECT 21.415 46.090 21.675 51.230 ;
      RECT 25.975 46.090 26.235 51.230 ;
      RECT 30.535 46.090 30.795 51.230 ;
      RECT 35.095 46.090 35.355 51.230 ;
      RECT 39.655 46.090 39.915 51.230 ;
      RECT 44.215 46.090 44.475 51.230 ;
      RECT 48.775 46.090 49.035 51.230 ;
      RECT 53.335 46.090 53.595 51.230 ;
      RECT 56.705 46.090 56.965 51.230 ;
      RECT 61.355 46.225 61.615 56.235 ;
      RECT 63.725 46.225 63.985 47.235 ;
      RECT 10.015 46.230 10.275 51.230 ;
      RECT 14.575 46.230 14.835 51.230 ;
      RECT 19.135 46.230 19.395 51.230 ;
      RECT 23.695 46.230 23.955 51.230 ;
      RECT 28.255 46.230 28.515 51.230 ;
      RECT 32.815 46.230 33.075 51.230 ;
      RECT 37.375 46.230 37.635 51.230 ;
      RECT 41.935 46.230 42.195 51.230 ;
      RECT 46.495 46.230 46.755 51.230 ;
      RECT 51.055 46.230 51.315 51.230 ;
      RECT 55.615 46.230 55.875 51.230 ;
      RECT 58.985 46.230 59.245 51.230 ;
      RECT 62.445 47.435 63.985 47.695 ;
      RECT 7.720 51.435 55.890 51.695 ;
      RECT 56.705 51.435 59.245 51.695 ;
      RECT 60.075 56.435 61.615 56.695 ;
      RECT 0.640 57.560 69.370 57.820 ;
      RECT 3.040 58.020 64.015 58.280 ;
      RECT 3.640 58.480 31.965 58.740 ;
      RECT 60.685 58.480 132.980 58.740 ;
      RECT 61.325 58.940 134.780 59.200 ;
      RECT 6.800 59.600 131.620 59.930 ;
      RECT 6.800 59.930 7.130 62.300 ;
      RECT 131.290 59.930 131.620 62.630 ;
      RECT 7.610 60.410 9.770 61.820 ;
      RECT 18.000 60.410 20.160 61.820 ;
      RECT 21.520 60.410 23.680 61.820 ;
      RECT 128.650 60.410 130.810 61.820 ;
      RECT 6.800 62.300 131.290 62.630 ;
      RECT 0.640 63.030 57.735 63.290 ;
      RECT 129.570 63.030 133.580 63.290 ;
      RECT 1.240 63.490 93.145 63.750 ;
      RECT 1.840 63.950 53.225 64.210 ;
      RECT 4.240 64.410 19.240 64.670 ;
      RECT 4.840 64.870 8.850 65.130 ;
      RECT 6.800 65.530 59.780 65.820 ;
      RECT 61.380 65.530 97.950 65.820 ;
      RECT 62.315 66.010 63.855 66.270 ;
      RECT 64.685 66.010 67.505 66.270 ;
      RECT 68.335 66.010 71.155 66.270 ;
      RECT 71.985 66.010 74.805 66.270 ;
      RECT 75.635 66.010 78.455 66.270 ;
      RECT 79.285 66.010 82.105 66.270 ;
      RECT 82.935 66.010 85.755 66.270 ;
      RECT 86.585 66.010 88.125 66.270 ;
      RECT 7.735 66.050 10.275 66.310 ;
      RECT 11.105 66.050 15.665 66.310 ;
      RECT 15.665 66.050 15.925 70.450 ;
      RECT 16.755 66.050 21.315 66.310 ;
      RECT 21.315 66.050 21.575 70.450 ;
      RECT 22.405 66.050 26.965 66.310 ;
      RECT 26.965 66.050 27.225 70.450 ;
      RECT 28.055 66.050 32.615 66.310 ;
      RECT 32.615 66.050 32.875 70.450 ;
      RECT 33.705 66.050 38.265 66.310 ;
      RECT 38.265 66.050 38.525 70.450 ;
      RECT 39.355 66.050 43.915 66.310 ;
      RECT 43.915 66.050 44.175 70.450 ;
      RECT 45.005 66.050 49.565 66.310 ;
      RECT 49.565 66.050 49.825 70.450 ;
      RECT 50.655 66.050 55.215 66.310 ;
      RECT 55.215 66.050 55.475 70.450 ;
      RECT 56.305 66.050 58.845 66.310 ;
      RECT 88.955 66.050 96.755 66.310 ;
      RECT 96.755 66.050 97.015 71.220 ;
      RECT 62.315 66.270 62.575 70.660 ;
      RECT 64.685 66.270 64.945 70.660 ;
      RECT 67.245 66.270 67.505 70.660 ;
      RECT 68.335 66.270 68.595 70.660 ;
      RECT 70.895 66.270 71.155 70.660 ;
      RECT 71.985 66.270 72.245 70.660 ;
      RECT 74.545 66.270 74.805 70.660 ;
      RECT 75.635 66.270 75.895 70.660 ;
      RECT 78.195 66.270 78.455 70.660 ;
      RECT 79.285 66.270 79.545 70.660 ;
      RECT 81.845 66.270 82.105 70.660 ;
      RECT 82.935 66.270 83.195 70.660 ;
      RECT 85.495 66.270 85.755 70.660 ;
      RECT 86.585 66.270 86.845 70.660 ;
      RECT 7.735 66.310 7.995 70.450 ;
      RECT 11.105 66.310 11.365 70.450 ;
      RECT 16.755 66.310 17.015 70.450 ;
      RECT 22.405 66.310 22.665 70.450 ;
      RECT 28.055 66.310 28.315 70.450 ;
      RECT 33.705 66.310 33.965 70.450 ;
      RECT 39.355 66.310 39.615 70.450 ;
      RECT 45.005 66.310 45.265 70.450 ;
      RECT 50.655 66.310 50.915 70.450 ;
      RECT 56.305 66.310 56.565 70.450 ;
      RECT 88.955 66.310 89.215 71.220 ;
      RECT 90.515 66.310 90.775 71.220 ;
      RECT 92.075 66.310 92.335 71.220 ;
      RECT 93.635 66.310 93.895 71.220 ;
      RECT 95.195 66.310 95.455 71.220 ;
      RECT 63.595 66.410 63.855 70.660 ;
      RECT 65.965 66.410 66.225 70.660 ;
      RECT 69.615 66.410 69.875 70.660 ;
      RECT 73.265 66.410 73.525 70.660 ;
      RECT 76.915 66.410 77.175 70.660 ;
      RECT 80.565 66.410 80.825 70.660 ;
      RECT 84.215 66.410 84.475 70.660 ;
      RECT 87.865 66.410 88.125 70.660 ;
      RECT 10.015 66.450 10.275 70.450 ;
      RECT 13.385 66.450 13.645 70.450 ;
      RECT 19.035 66.450 19.295 70.450 ;
      RECT 24.685 66.450 24.945 70.450 ;
      RECT 30.335 66.450 30.595 70.450 ;
      RECT 35.985 66.450 36.245 70.450 ;
      RECT 41.635 66.450 41.895 70.450 ;
      RECT 47.285 66.450 47.545 70.450 ;
      RECT 52.935 66.450 53.195 70.450 ;
      RECT 58.585 66.450 58.845 70.450 ;
      RECT 89.735 66.450 89.995 71.220 ;
      RECT 91.295 66.450 91.555 71.220 ;
      RECT 92.855 66.450 93.115 71.220 ;
      RECT 94.415 66.450 94.675 71.220 ;
      RECT 95.975 66.450 96.235 71.220 ;
      RECT 7.735 70.655 10.275 70.915 ;
      RECT 11.030 70.655 16.000 70.915 ;
      RECT 16.680 70.655 21.650 70.915 ;
      RECT 22.330 70.655 27.300 70.915 ;
      RECT 27.980 70.655 32.950 70.915 ;
      RECT 33.630 70.655 38.600 70.915 ;
      RECT 39.280 70.655 44.250 70.915 ;
      RECT 44.930 70.655 49.900 70.915 ;
      RECT 50.580 70.655 55.550 70.915 ;
      RECT 56.305 70.655 58.845 70.915 ;
      RECT 62.315 70.825 63.855 71.085 ;
      RECT 64.685 70.825 67.505 71.085 ;
      RECT 68.335 70.825 71.155 71.085 ;
      RECT 71.985 70.825 74.805 71.085 ;
      RECT 75.635 70.825 78.455 71.085 ;
      RECT 79.285 70.825 82.105 71.085 ;
      RECT 82.935 70.825 85.755 71.085 ;
      RECT 86.585 70.825 88.125 71.085 ;
      RECT 88.880 71.425 97.090 71.685 ;
      RECT 1.000 72.550 52.805 72.810 ;
      RECT 79.695 72.550 134.180 72.810 ;
      RECT 1.000 73.010 47.155 73.270 ;
      RECT 0.640 73.470 58.875 73.730 ;
      RECT 1.240 73.930 88.155 74.190 ;
      RECT 2.440 74.390 67.225 74.650 ;
      RECT 4.240 74.850 92.725 75.110 ;
      RECT 5.440 75.310 93.145 75.570 ;
      RECT 13.355 75.770 84.085 76.030 ;
      RECT 6.800 76.430 87.640 76.720 ;
      RECT 7.735 76.950 12.275 77.210 ;
      RECT 13.105 76.950 21.665 77.210 ;
      RECT 21.665 76.950 21.925 82.350 ;
      RECT 22.755 76.950 31.315 77.210 ;
      RECT 31.315 76.950 31.575 82.350 ;
      RECT 32.405 76.950 40.965 77.210 ;
      RECT 40.965 76.950 41.225 82.350 ;
      RECT 42.055 76.950 46.595 77.210 ;
      RECT 47.425 76.950 47.685 77.770 ;
      RECT 47.685 76.950 59.965 77.210 ;
      RECT 60.795 76.950 61.055 77.770 ;
      RECT 61.055 76.950 73.335 77.210 ;
      RECT 74.165 76.950 74.425 77.770 ;
      RECT 74.425 76.950 86.705 77.210 ;
      RECT 7.735 77.210 7.995 82.350 ;
      RECT 13.105 77.210 13.365 82.350 ;
      RECT 22.755 77.210 23.015 82.350 ;
      RECT 32.405 77.210 32.665 82.350 ;
      RECT 42.055 77.210 42.315 82.350 ;
      RECT 12.015 77.350 12.275 82.350 ;
      RECT 17.385 77.350 17.645 82.350 ;
      RECT 27.035 77.350 27.295 82.350 ;
      RECT 36.685 77.350 36.945 82.350 ;
      RECT 46.335 77.350 46.595 82.350 ;
      RECT 59.705 77.350 59.965 77.770 ;
      RECT 73.075 77.350 73.335 77.770 ;
      RECT 86.445 77.350 86.705 77.770 ;
      RECT 47.425 77.975 59.965 78.235 ;
      RECT 60.795 77.975 73.335 78.235 ;
      RECT 74.165 77.975 86.705 78.235 ;
      RECT 7.700 82.555 12.310 82.815 ;
      RECT 13.050 82.555 21.980 82.815 ;
      RECT 22.700 82.555 31.630 82.815 ;
      RECT 32.350 82.555 41.280 82.815 ;
      RECT 42.020 82.555 46.630 82.815 ;
      RECT 0.640 83.680 80.595 83.940 ;
      RECT 86.415 83.680 134.780 83.940 ;
      RECT 2.440 84.140 59.995 84.400 ;
      RECT 73.045 84.140 134.180 84.400 ;
      RECT 3.040 84.600 36.555 84.860 ;
      RECT 3.640 85.060 17.675 85.320 ;
      RECT 36.655 85.060 132.980 85.320 ;
    LAYER met2 ;
      RECT 0.670 0.140 0.930 83.970 ;
      RECT 9.875 0.140 10.135 1.810 ;
      RECT 64.045 0.140 64.305 1.305 ;
      RECT 64.465 0.140 64.725 1.810 ;
      RECT 119.055 0.140 119.315 1.810 ;
      RECT 5.350 1.990 5.850 2.490 ;
      RECT 5.470 2.490 5.730 75.600 ;
      RECT 11.985 4.290 12.305 4.550 ;
      RECT 17.355 4.290 111.835 4.550 ;
      RECT 121.165 4.290 121.485 4.550 ;
      RECT 12.015 4.550 12.275 8.540 ;
      RECT 64.465 4.550 64.725 9.000 ;
      RECT 121.195 4.550 121.455 8.540 ;
      RECT 9.875 7.095 10.135 8.540 ;
      RECT 64.045 7.095 64.305 8.540 ;
      RECT 119.055 7.095 119.315 8.540 ;
      RECT 62.955 8.220 63.215 9.755 ;
      RECT 63.375 8.220 63.635 10.260 ;
      RECT 132.690 8.220 132.950 85.350 ;
      RECT 1.870 8.680 2.130 64.240 ;
      RECT 11.985 12.740 115.025 13.000 ;
      RECT 63.375 13.000 63.635 17.450 ;
      RECT 63.795 15.545 64.055 16.990 ;
      RECT 62.535 16.670 62.795 18.205 ;
      RECT 62.955 16.670 63.215 18.710 ;
      RECT 11.985 21.190 115.025 21.450 ;
      RECT 63.375 21.450 63.635 25.900 ;
      RECT 4.750 22.780 5.250 23.280 ;
      RECT 4.870 23.280 5.130 65.160 ;
      RECT 63.795 23.995 64.055 26.360 ;
      RECT 62.955 25.120 63.215 27.540 ;
      RECT 67.745 25.120 68.005 27.035 ;
      RECT 122.245 25.120 122.505 27.540 ;
      RECT 126.615 25.120 126.875 27.540 ;
      RECT 11.985 30.020 115.025 30.280 ;
      RECT 124.355 30.020 124.675 30.280 ;
      RECT 127.725 30.020 128.045 30.280 ;
      RECT 63.375 30.280 63.635 34.730 ;
      RECT 124.385 30.280 124.645 34.270 ;
      RECT 127.755 30.280 128.015 34.270 ;
      RECT 62.955 32.825 63.215 35.650 ;
      RECT 122.245 32.825 122.505 34.270 ;
      RECT 126.615 32.825 126.875 34.270 ;
      RECT 16.855 33.950 17.115 36.830 ;
      RECT 66.965 33.950 67.225 36.325 ;
      RECT 52.145 34.870 52.405 36.830 ;
      RECT 102.255 34.870 102.515 36.830 ;
      RECT 133.290 34.870 133.550 63.320 ;
      RECT 9.985 39.310 23.985 39.570 ;
      RECT 29.315 39.310 75.235 39.570 ;
      RECT 80.565 39.310 126.485 39.570 ;
      RECT 16.855 39.570 17.115 44.480 ;
      RECT 52.145 39.570 52.405 44.020 ;
      RECT 103.395 39.570 103.655 44.020 ;
      RECT 16.435 42.115 16.695 44.480 ;
      RECT 51.725 42.115 51.985 44.480 ;
      RECT 102.255 42.115 102.515 44.480 ;
      RECT 35.730 43.240 35.990 45.615 ;
      RECT 57.845 43.240 58.105 46.120 ;
      RECT 60.715 43.240 60.975 46.115 ;
      RECT 63.085 43.240 63.345 46.115 ;
      RECT 3.070 43.700 3.330 84.890 ;
      RECT 3.670 44.160 3.930 85.350 ;
      RECT 31.675 44.620 31.935 46.120 ;
      RECT 63.695 46.600 64.015 46.860 ;
      RECT 63.725 46.860 63.985 58.310 ;
      RECT 63.085 47.405 63.345 59.230 ;
      RECT 9.985 48.600 55.905 48.860 ;
      RECT 58.955 48.600 59.275 48.860 ;
      RECT 32.815 48.860 33.075 58.310 ;
      RECT 58.985 48.860 59.245 57.850 ;
      RECT 61.325 51.100 61.645 51.360 ;
      RECT 61.355 51.360 61.615 59.230 ;
      RECT 31.675 51.405 31.935 58.770 ;
      RECT 57.845 51.405 58.105 57.850 ;
      RECT 60.715 56.405 60.975 58.770 ;
      RECT 69.080 57.530 69.340 59.925 ;
      RECT 134.490 58.910 134.750 83.970 ;
      RECT 8.560 60.955 8.820 65.160 ;
      RECT 18.950 60.955 19.210 64.700 ;
      RECT 22.470 60.955 22.730 63.320 ;
      RECT 129.600 60.955 129.860 63.320 ;
      RECT 8.980 63.000 9.240 66.340 ;
      RECT 33.160 63.000 33.420 65.835 ;
      RECT 57.445 63.000 57.705 66.340 ;
      RECT 1.270 63.460 1.530 85.980 ;
      RECT 62.955 63.460 63.215 66.300 ;
      RECT 65.965 63.460 66.225 66.300 ;
      RECT 69.615 63.460 69.875 66.300 ;
      RECT 73.265 63.460 73.525 66.300 ;
      RECT 76.915 63.460 77.175 66.300 ;
      RECT 79.535 63.460 79.795 65.835 ;
      RECT 80.565 63.460 80.825 66.300 ;
      RECT 84.215 63.460 84.475 66.300 ;
      RECT 87.225 63.460 87.485 66.300 ;
      RECT 92.855 63.460 93.115 66.340 ;
      RECT 13.385 63.920 13.645 66.340 ;
      RECT 19.370 63.920 19.630 66.340 ;
      RECT 24.685 63.920 24.945 66.340 ;
      RECT 30.335 63.920 30.595 66.340 ;
      RECT 35.985 63.920 36.245 66.340 ;
      RECT 41.635 63.920 41.895 66.340 ;
      RECT 47.285 63.920 47.545 66.340 ;
      RECT 52.935 63.920 53.195 66.340 ;
      RECT 4.270 64.380 4.530 75.140 ;
      RECT 9.985 68.320 10.305 68.580 ;
      RECT 13.355 68.320 13.675 68.580 ;
      RECT 19.005 68.320 19.325 68.580 ;
      RECT 24.655 68.320 24.975 68.580 ;
      RECT 30.305 68.320 30.625 68.580 ;
      RECT 35.955 68.320 36.275 68.580 ;
      RECT 41.605 68.320 41.925 68.580 ;
      RECT 47.255 68.320 47.575 68.580 ;
      RECT 52.905 68.320 53.225 68.580 ;
      RECT 58.555 68.320 58.875 68.580 ;
      RECT 63.565 68.405 63.885 68.665 ;
      RECT 65.935 68.405 66.255 68.665 ;
      RECT 69.585 68.405 69.905 68.665 ;
      RECT 73.235 68.405 73.555 68.665 ;
      RECT 76.885 68.405 77.205 68.665 ;
      RECT 80.535 68.405 80.855 68.665 ;
      RECT 84.185 68.405 84.505 68.665 ;
      RECT 87.835 68.405 88.155 68.665 ;
      RECT 10.015 68.580 10.275 73.760 ;
      RECT 13.385 68.580 13.645 76.060 ;
      RECT 19.035 68.580 19.295 75.140 ;
      RECT 24.685 68.580 24.945 75.140 ;
      RECT 30.335 68.580 30.595 76.060 ;
      RECT 35.985 68.580 36.245 76.060 ;
      RECT 41.635 68.580 41.895 75.140 ;
      RECT 47.285 68.580 47.545 75.140 ;
      RECT 52.935 68.580 53.195 76.060 ;
      RECT 58.585 68.580 58.845 73.760 ;
      RECT 63.595 68.665 63.855 74.220 ;
      RECT 65.965 68.665 66.225 76.060 ;
      RECT 69.615 68.665 69.875 75.140 ;
      RECT 73.265 68.665 73.525 76.060 ;
      RECT 76.915 68.665 77.175 75.140 ;
      RECT 80.565 68.665 80.825 76.060 ;
      RECT 84.215 68.665 84.475 75.140 ;
      RECT 87.865 68.665 88.125 74.220 ;
      RECT 89.705 68.705 96.265 68.965 ;
      RECT 92.855 68.965 93.115 75.600 ;
      RECT 8.875 70.625 9.135 73.760 ;
      RECT 12.965 70.625 13.225 72.840 ;
      RECT 18.615 70.625 18.875 73.300 ;
      RECT 24.265 70.625 24.525 73.300 ;
      RECT 29.915 70.625 30.175 72.840 ;
      RECT 35.565 70.625 35.825 72.840 ;
      RECT 41.215 70.625 41.475 73.300 ;
      RECT 46.865 70.625 47.125 73.300 ;
      RECT 52.515 70.625 52.775 72.840 ;
      RECT 57.445 70.625 57.705 73.760 ;
      RECT 62.955 70.795 63.215 74.220 ;
      RECT 65.545 70.795 65.805 76.060 ;
      RECT 69.195 70.795 69.455 76.060 ;
      RECT 72.845 70.795 73.105 76.060 ;
      RECT 76.495 70.795 76.755 76.060 ;
      RECT 80.145 70.795 80.405 76.060 ;
      RECT 83.795 70.795 84.055 76.060 ;
      RECT 87.225 70.795 87.485 74.220 ;
      RECT 92.435 71.395 92.695 75.140 ;
      RECT 79.725 72.520 79.985 77.240 ;
      RECT 133.890 72.520 134.150 84.430 ;
      RECT 9.595 73.900 9.855 77.240 ;
      RECT 17.385 73.900 17.645 77.240 ;
      RECT 27.035 73.900 27.295 77.240 ;
      RECT 36.685 73.900 36.945 77.240 ;
      RECT 44.195 73.900 44.455 77.240 ;
      RECT 47.705 73.900 47.965 76.735 ;
      RECT 53.565 73.900 53.825 77.240 ;
      RECT 2.470 74.360 2.730 84.430 ;
      RECT 66.935 74.360 67.195 77.240 ;
      RECT 59.675 77.430 59.995 77.690 ;
      RECT 73.045 77.430 73.365 77.690 ;
      RECT 86.415 77.430 86.735 77.690 ;
      RECT 59.705 77.690 59.965 84.430 ;
      RECT 73.075 77.690 73.335 84.430 ;
      RECT 86.445 77.690 86.705 83.970 ;
      RECT 53.565 77.945 53.825 83.970 ;
      RECT 66.935 77.945 67.195 83.970 ;
      RECT 80.305 77.945 80.565 83.970 ;
      RECT 11.985 79.720 12.305 79.980 ;
      RECT 17.355 79.720 17.675 79.980 ;
      RECT 27.005 79.720 27.325 79.980 ;
      RECT 36.655 79.720 36.975 79.980 ;
      RECT 46.305 79.720 46.625 79.980 ;
      RECT 12.015 79.980 12.275 85.980 ;
      RECT 17.385 79.980 17.645 85.350 ;
      RECT 27.035 79.980 27.295 84.890 ;
      RECT 36.685 79.980 36.945 85.350 ;
      RECT 46.335 79.980 46.595 85.980 ;
      RECT 9.875 82.525 10.135 85.980 ;
      RECT 16.965 82.525 17.225 84.890 ;
      RECT 26.615 82.525 26.875 84.890 ;
      RECT 36.265 82.525 36.525 84.890 ;
      RECT 44.195 82.525 44.455 85.980 ;
    LAYER met3 ;
      RECT 6.800 1.600 31.120 24.920 ;
      RECT 5.350 1.990 6.800 2.490 ;
      RECT 4.750 22.780 5.250 24.030 ;
    LAYER met4 ;
      RECT 7.940 1.740 30.980 24.780 ;
      RECT 4.750 23.530 7.940 24.030 ;
  END
END sensor_buffer

END LIBRARY
