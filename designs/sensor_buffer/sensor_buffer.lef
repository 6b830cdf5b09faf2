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
  SIZE 115.450 BY 103.555 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 90.445 1.000 90.705 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 89.985 1.000 90.245 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 114.450 26.450 115.450 26.710 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 102.955 115.450 103.555 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 115.450 0.600 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 7.400 1.000 13.810 1.290 ;
      RECT 7.400 1.290 7.690 7.560 ;
      RECT 13.520 1.290 13.810 7.560 ;
      RECT 8.380 1.920 8.550 6.920 ;
      RECT 12.660 1.920 12.830 6.920 ;
      RECT 8.320 7.155 12.890 7.325 ;
      RECT 7.400 7.560 13.810 7.850 ;
      RECT 7.400 9.450 112.250 9.740 ;
      RECT 7.400 9.740 7.690 16.010 ;
      RECT 111.960 9.740 112.250 16.300 ;
      RECT 8.380 10.370 8.550 15.370 ;
      RECT 12.660 10.370 12.830 15.370 ;
      RECT 16.940 10.370 17.110 15.370 ;
      RECT 21.220 10.370 21.390 15.370 ;
      RECT 25.500 10.370 25.670 15.370 ;
      RECT 29.780 10.370 29.950 15.370 ;
      RECT 34.060 10.370 34.230 15.370 ;
      RECT 38.340 10.370 38.510 15.370 ;
      RECT 42.620 10.370 42.790 15.370 ;
      RECT 46.900 10.370 47.070 15.370 ;
      RECT 51.180 10.370 51.350 15.370 ;
      RECT 55.460 10.370 55.630 15.370 ;
      RECT 59.740 10.370 59.910 15.370 ;
      RECT 64.020 10.370 64.190 15.370 ;
      RECT 68.300 10.370 68.470 15.370 ;
      RECT 72.580 10.370 72.750 15.370 ;
      RECT 76.860 10.370 77.030 15.370 ;
      RECT 81.140 10.370 81.310 15.370 ;
      RECT 85.420 10.370 85.590 15.370 ;
      RECT 89.700 10.370 89.870 15.370 ;
      RECT 93.980 10.370 94.150 15.370 ;
      RECT 98.260 10.370 98.430 15.370 ;
      RECT 102.540 10.370 102.710 15.370 ;
      RECT 106.820 10.370 106.990 15.370 ;
      RECT 111.100 10.370 111.270 15.370 ;
      RECT 8.320 15.605 111.330 15.775 ;
      RECT 7.400 16.010 111.960 16.300 ;
      RECT 7.400 18.280 100.500 18.570 ;
      RECT 7.400 18.570 7.690 24.840 ;
      RECT 100.210 18.570 100.500 25.130 ;
      RECT 8.380 19.200 8.550 24.200 ;
      RECT 12.660 19.200 12.830 24.200 ;
      RECT 13.750 19.200 13.920 24.200 ;
      RECT 18.030 19.200 18.200 24.200 ;
      RECT 22.310 19.200 22.480 24.200 ;
      RECT 26.590 19.200 26.760 24.200 ;
      RECT 30.870 19.200 31.040 24.200 ;
      RECT 35.150 19.200 35.320 24.200 ;
      RECT 39.430 19.200 39.600 24.200 ;
      RECT 43.710 19.200 43.880 24.200 ;
      RECT 47.990 19.200 48.160 24.200 ;
      RECT 52.270 19.200 52.440 24.200 ;
      RECT 56.550 19.200 56.720 24.200 ;
      RECT 60.830 19.200 61.000 24.200 ;
      RECT 65.110 19.200 65.280 24.200 ;
      RECT 69.390 19.200 69.560 24.200 ;
      RECT 73.670 19.200 73.840 24.200 ;
      RECT 77.950 19.200 78.120 24.200 ;
      RECT 82.230 19.200 82.400 24.200 ;
      RECT 86.510 19.200 86.680 24.200 ;
      RECT 90.790 19.200 90.960 24.200 ;
      RECT 95.070 19.200 95.240 24.200 ;
      RECT 99.350 19.200 99.520 24.200 ;
      RECT 8.320 24.435 12.890 24.605 ;
      RECT 13.690 24.435 99.580 24.605 ;
      RECT 7.400 24.840 100.210 25.130 ;
      RECT 7.400 27.110 95.130 27.400 ;
      RECT 7.400 27.400 7.690 33.670 ;
      RECT 94.840 27.400 95.130 33.960 ;
      RECT 8.380 28.030 8.550 33.030 ;
      RECT 12.660 28.030 12.830 33.030 ;
      RECT 16.940 28.030 17.110 33.030 ;
      RECT 21.220 28.030 21.390 33.030 ;
      RECT 25.500 28.030 25.670 33.030 ;
      RECT 29.780 28.030 29.950 33.030 ;
      RECT 34.060 28.030 34.230 33.030 ;
      RECT 38.340 28.030 38.510 33.030 ;
      RECT 42.620 28.030 42.790 33.030 ;
      RECT 46.900 28.030 47.070 33.030 ;
      RECT 51.180 28.030 51.350 33.030 ;
      RECT 55.460 28.030 55.630 33.030 ;
      RECT 59.740 28.030 59.910 33.030 ;
      RECT 64.020 28.030 64.190 33.030 ;
      RECT 68.300 28.030 68.470 33.030 ;
      RECT 72.580 28.030 72.750 33.030 ;
      RECT 76.860 28.030 77.030 33.030 ;
      RECT 81.140 28.030 81.310 33.030 ;
      RECT 85.420 28.030 85.590 33.030 ;
      RECT 89.700 28.030 89.870 33.030 ;
      RECT 93.980 28.030 94.150 33.030 ;
      RECT 8.320 33.265 94.210 33.435 ;
      RECT 7.400 33.670 94.840 33.960 ;
      RECT 7.400 35.940 99.590 36.230 ;
      RECT 7.400 36.230 7.690 42.500 ;
      RECT 99.300 36.230 99.590 42.790 ;
      RECT 8.380 36.860 8.550 41.860 ;
      RECT 12.660 36.860 12.830 41.860 ;
      RECT 16.940 36.860 17.110 41.860 ;
      RECT 21.220 36.860 21.390 41.860 ;
      RECT 25.500 36.860 25.670 41.860 ;
      RECT 29.780 36.860 29.950 41.860 ;
      RECT 34.060 36.860 34.230 41.860 ;
      RECT 38.340 36.860 38.510 41.860 ;
      RECT 42.620 36.860 42.790 41.860 ;
      RECT 46.900 36.860 47.070 41.860 ;
      RECT 51.180 36.860 51.350 41.860 ;
      RECT 55.460 36.860 55.630 41.860 ;
      RECT 59.740 36.860 59.910 41.860 ;
      RECT 64.020 36.860 64.190 41.860 ;
      RECT 68.300 36.860 68.470 41.860 ;
      RECT 72.580 36.860 72.750 41.860 ;
      RECT 76.860 36.860 77.030 41.860 ;
      RECT 81.140 36.860 81.310 41.860 ;
      RECT 85.420 36.860 85.590 41.860 ;
      RECT 89.700 36.860 89.870 41.860 ;
      RECT 90.790 36.860 90.960 41.860 ;
      RECT 95.070 36.860 95.240 41.860 ;
      RECT 96.160 36.860 96.330 41.860 ;
      RECT 98.440 36.860 98.610 41.860 ;
      RECT 8.320 42.095 89.930 42.265 ;
      RECT 90.730 42.095 95.300 42.265 ;
      RECT 96.100 42.095 98.670 42.265 ;
      RECT 7.400 42.500 99.300 42.790 ;
      RECT 7.400 44.770 79.020 45.060 ;
      RECT 7.400 45.060 7.690 51.330 ;
      RECT 78.730 45.060 79.020 51.620 ;
      RECT 8.380 45.690 8.550 50.690 ;
      RECT 10.660 45.690 10.830 50.690 ;
      RECT 12.940 45.690 13.110 50.690 ;
      RECT 15.220 45.690 15.390 50.690 ;
      RECT 17.500 45.690 17.670 50.690 ;
      RECT 19.780 45.690 19.950 50.690 ;
      RECT 22.060 45.690 22.230 50.690 ;
      RECT 24.340 45.690 24.510 50.690 ;
      RECT 26.620 45.690 26.790 50.690 ;
      RECT 27.710 45.690 27.880 50.690 ;
      RECT 29.990 45.690 30.160 50.690 ;
      RECT 32.270 45.690 32.440 50.690 ;
      RECT 34.550 45.690 34.720 50.690 ;
      RECT 36.830 45.690 37.000 50.690 ;
      RECT 39.110 45.690 39.280 50.690 ;
      RECT 41.390 45.690 41.560 50.690 ;
      RECT 43.670 45.690 43.840 50.690 ;
      RECT 45.950 45.690 46.120 50.690 ;
      RECT 48.230 45.690 48.400 50.690 ;
      RECT 50.510 45.690 50.680 50.690 ;
      RECT 52.790 45.690 52.960 50.690 ;
      RECT 55.070 45.690 55.240 50.690 ;
      RECT 57.350 45.690 57.520 50.690 ;
      RECT 59.630 45.690 59.800 50.690 ;
      RECT 61.910 45.690 62.080 50.690 ;
      RECT 64.190 45.690 64.360 50.690 ;
      RECT 66.470 45.690 66.640 50.690 ;
      RECT 68.750 45.690 68.920 50.690 ;
      RECT 71.030 45.690 71.200 50.690 ;
      RECT 73.310 45.690 73.480 50.690 ;
      RECT 75.590 45.690 75.760 50.690 ;
      RECT 77.870 45.690 78.040 50.690 ;
      RECT 8.320 50.925 26.850 51.095 ;
      RECT 27.650 50.925 78.100 51.095 ;
      RECT 7.400 51.330 78.730 51.620 ;
      RECT 7.400 54.060 109.750 54.350 ;
      RECT 7.400 54.350 7.690 60.620 ;
      RECT 109.460 54.350 109.750 60.910 ;
      RECT 8.380 54.980 8.550 59.980 ;
      RECT 10.660 54.980 10.830 59.980 ;
      RECT 12.940 54.980 13.110 59.980 ;
      RECT 15.220 54.980 15.390 59.980 ;
      RECT 17.500 54.980 17.670 59.980 ;
      RECT 19.780 54.980 19.950 59.980 ;
      RECT 22.060 54.980 22.230 59.980 ;
      RECT 24.340 54.980 24.510 59.980 ;
      RECT 26.620 54.980 26.790 59.980 ;
      RECT 28.900 54.980 29.070 59.980 ;
      RECT 31.180 54.980 31.350 59.980 ;
      RECT 33.460 54.980 33.630 59.980 ;
      RECT 35.740 54.980 35.910 59.980 ;
      RECT 38.020 54.980 38.190 59.980 ;
      RECT 40.300 54.980 40.470 59.980 ;
      RECT 42.580 54.980 42.750 59.980 ;
      RECT 44.860 54.980 45.030 59.980 ;
      RECT 47.140 54.980 47.310 59.980 ;
      RECT 49.420 54.980 49.590 59.980 ;
      RECT 51.700 54.980 51.870 59.980 ;
      RECT 53.980 54.980 54.150 59.980 ;
      RECT 56.260 54.980 56.430 59.980 ;
      RECT 57.350 54.980 57.520 59.980 ;
      RECT 59.630 54.980 59.800 59.980 ;
      RECT 61.910 54.980 62.080 59.980 ;
      RECT 64.190 54.980 64.360 59.980 ;
      RECT 66.470 54.980 66.640 59.980 ;
      RECT 68.750 54.980 68.920 59.980 ;
      RECT 71.030 54.980 71.200 59.980 ;
      RECT 73.310 54.980 73.480 59.980 ;
      RECT 75.590 54.980 75.760 59.980 ;
      RECT 77.870 54.980 78.040 59.980 ;
      RECT 80.150 54.980 80.320 59.980 ;
      RECT 82.430 54.980 82.600 59.980 ;
      RECT 84.710 54.980 84.880 59.980 ;
      RECT 86.990 54.980 87.160 59.980 ;
      RECT 89.270 54.980 89.440 59.980 ;
      RECT 91.550 54.980 91.720 59.980 ;
      RECT 93.830 54.980 94.000 59.980 ;
      RECT 96.110 54.980 96.280 59.980 ;
      RECT 98.390 54.980 98.560 59.980 ;
      RECT 100.670 54.980 100.840 59.980 ;
      RECT 102.950 54.980 103.120 59.980 ;
      RECT 105.230 54.980 105.400 59.980 ;
      RECT 106.320 54.980 106.490 59.980 ;
      RECT 108.600 54.980 108.770 59.980 ;
      RECT 8.320 60.215 56.490 60.385 ;
      RECT 57.290 60.215 105.460 60.385 ;
      RECT 106.260 60.215 108.830 60.385 ;
      RECT 7.400 60.620 109.460 60.910 ;
      RECT 7.400 62.890 13.180 63.180 ;
      RECT 7.400 63.180 7.690 74.450 ;
      RECT 12.890 63.180 13.180 74.450 ;
      RECT 10.750 63.805 10.920 64.815 ;
      RECT 12.030 63.805 12.200 64.815 ;
      RECT 8.380 63.810 8.550 73.810 ;
      RECT 9.660 63.810 9.830 73.810 ;
      RECT 10.690 65.045 12.260 65.215 ;
      RECT 8.320 74.045 9.890 74.215 ;
      RECT 7.400 74.450 13.180 74.740 ;
      RECT 7.400 77.180 110.065 77.510 ;
      RECT 7.400 77.510 7.730 79.880 ;
      RECT 109.735 77.510 110.065 80.210 ;
      RECT 8.210 77.990 10.370 79.400 ;
      RECT 18.100 77.990 20.260 79.400 ;
      RECT 21.620 77.990 23.780 79.400 ;
      RECT 107.095 77.990 109.255 79.400 ;
      RECT 7.400 79.880 109.735 80.210 ;
      RECT 7.400 83.110 60.380 83.400 ;
      RECT 61.980 83.110 96.990 83.400 ;
      RECT 7.400 83.400 7.690 88.670 ;
      RECT 60.090 83.400 60.380 88.960 ;
      RECT 61.980 83.400 62.270 89.295 ;
      RECT 96.700 83.400 96.990 89.585 ;
      RECT 8.380 83.995 8.550 88.065 ;
      RECT 10.660 83.995 10.830 88.065 ;
      RECT 11.750 83.995 11.920 88.065 ;
      RECT 14.030 83.995 14.200 88.065 ;
      RECT 16.310 83.995 16.480 88.065 ;
      RECT 17.400 83.995 17.570 88.065 ;
      RECT 19.680 83.995 19.850 88.065 ;
      RECT 21.960 83.995 22.130 88.065 ;
      RECT 23.050 83.995 23.220 88.065 ;
      RECT 25.330 83.995 25.500 88.065 ;
      RECT 27.610 83.995 27.780 88.065 ;
      RECT 28.700 83.995 28.870 88.065 ;
      RECT 30.980 83.995 31.150 88.065 ;
      RECT 33.260 83.995 33.430 88.065 ;
      RECT 34.350 83.995 34.520 88.065 ;
      RECT 36.630 83.995 36.800 88.065 ;
      RECT 38.910 83.995 39.080 88.065 ;
      RECT 40.000 83.995 40.170 88.065 ;
      RECT 42.280 83.995 42.450 88.065 ;
      RECT 44.560 83.995 44.730 88.065 ;
      RECT 45.650 83.995 45.820 88.065 ;
      RECT 47.930 83.995 48.100 88.065 ;
      RECT 50.210 83.995 50.380 88.065 ;
      RECT 51.300 83.995 51.470 88.065 ;
      RECT 53.580 83.995 53.750 88.065 ;
      RECT 55.860 83.995 56.030 88.065 ;
      RECT 56.950 83.995 57.120 88.065 ;
      RECT 59.230 83.995 59.400 88.065 ;
      RECT 62.960 84.030 63.130 88.200 ;
      RECT 64.240 84.030 64.410 88.200 ;
      RECT 65.330 84.030 65.500 88.200 ;
      RECT 66.610 84.030 66.780 88.200 ;
      RECT 67.890 84.030 68.060 88.200 ;
      RECT 68.980 84.030 69.150 88.200 ;
      RECT 70.260 84.030 70.430 88.200 ;
      RECT 71.540 84.030 71.710 88.200 ;
      RECT 72.630 84.030 72.800 88.200 ;
      RECT 73.910 84.030 74.080 88.200 ;
      RECT 75.190 84.030 75.360 88.200 ;
      RECT 76.280 84.030 76.450 88.200 ;
      RECT 77.560 84.030 77.730 88.200 ;
      RECT 78.840 84.030 79.010 88.200 ;
      RECT 79.930 84.030 80.100 88.200 ;
      RECT 81.210 84.030 81.380 88.200 ;
      RECT 82.490 84.030 82.660 88.200 ;
      RECT 83.580 84.030 83.750 88.200 ;
      RECT 84.860 84.030 85.030 88.200 ;
      RECT 86.140 84.030 86.310 88.200 ;
      RECT 87.230 84.030 87.400 88.200 ;
      RECT 88.510 84.030 88.680 88.200 ;
      RECT 89.600 84.030 89.770 88.655 ;
      RECT 90.380 84.030 90.550 88.655 ;
      RECT 91.160 84.030 91.330 88.655 ;
      RECT 91.940 84.030 92.110 88.655 ;
      RECT 92.720 84.030 92.890 88.655 ;
      RECT 93.500 84.030 93.670 88.655 ;
      RECT 94.280 84.030 94.450 88.655 ;
      RECT 95.060 84.030 95.230 88.655 ;
      RECT 95.840 84.030 96.010 88.655 ;
      RECT 8.320 88.265 10.890 88.435 ;
      RECT 11.690 88.265 16.540 88.435 ;
      RECT 17.340 88.265 22.190 88.435 ;
      RECT 22.990 88.265 27.840 88.435 ;
      RECT 28.640 88.265 33.490 88.435 ;
      RECT 34.290 88.265 39.140 88.435 ;
      RECT 39.940 88.265 44.790 88.435 ;
      RECT 45.590 88.265 50.440 88.435 ;
      RECT 51.240 88.265 56.090 88.435 ;
      RECT 56.890 88.265 59.460 88.435 ;
      RECT 62.900 88.435 64.470 88.605 ;
      RECT 65.270 88.435 68.120 88.605 ;
      RECT 68.920 88.435 71.770 88.605 ;
      RECT 72.570 88.435 75.420 88.605 ;
      RECT 76.220 88.435 79.070 88.605 ;
      RECT 79.870 88.435 82.720 88.605 ;
      RECT 83.520 88.435 86.370 88.605 ;
      RECT 87.170 88.435 88.740 88.605 ;
      RECT 7.400 88.670 60.090 88.960 ;
      RECT 89.540 88.890 96.070 89.060 ;
      RECT 61.980 89.295 96.700 89.585 ;
      RECT 7.400 93.405 88.240 93.695 ;
      RECT 7.400 93.695 7.690 99.965 ;
      RECT 87.950 93.695 88.240 100.255 ;
      RECT 8.380 94.325 8.550 99.325 ;
      RECT 12.660 94.325 12.830 99.325 ;
      RECT 13.750 94.325 13.920 99.325 ;
      RECT 18.030 94.325 18.200 99.325 ;
      RECT 22.310 94.325 22.480 99.325 ;
      RECT 23.400 94.325 23.570 99.325 ;
      RECT 27.680 94.325 27.850 99.325 ;
      RECT 31.960 94.325 32.130 99.325 ;
      RECT 33.050 94.325 33.220 99.325 ;
      RECT 37.330 94.325 37.500 99.325 ;
      RECT 41.610 94.325 41.780 99.325 ;
      RECT 42.700 94.325 42.870 99.325 ;
      RECT 46.980 94.325 47.150 99.325 ;
      RECT 48.070 94.325 48.240 94.745 ;
      RECT 60.350 94.325 60.520 94.745 ;
      RECT 61.440 94.325 61.610 94.745 ;
      RECT 73.720 94.325 73.890 94.745 ;
      RECT 74.810 94.325 74.980 94.745 ;
      RECT 87.090 94.325 87.260 94.745 ;
      RECT 48.010 94.980 60.580 95.150 ;
      RECT 61.380 94.980 73.950 95.150 ;
      RECT 74.750 94.980 87.320 95.150 ;
      RECT 8.320 99.560 12.890 99.730 ;
      RECT 13.690 99.560 22.540 99.730 ;
      RECT 23.340 99.560 32.190 99.730 ;
      RECT 32.990 99.560 41.840 99.730 ;
      RECT 42.640 99.560 47.210 99.730 ;
      RECT 7.400 99.965 87.950 100.255 ;
    LAYER met1 ;
      RECT 7.400 1.000 13.810 1.290 ;
      RECT 8.335 1.520 12.875 1.780 ;
      RECT 8.335 1.780 8.595 6.920 ;
      RECT 12.615 1.920 12.875 6.920 ;
      RECT 8.300 7.125 12.910 7.385 ;
      RECT 0.640 8.250 59.985 8.510 ;
      RECT 7.400 9.450 112.250 9.740 ;
      RECT 8.335 9.970 111.055 10.230 ;
      RECT 111.055 9.970 111.315 15.370 ;
      RECT 8.335 10.230 8.595 15.370 ;
      RECT 16.895 10.230 17.155 15.370 ;
      RECT 25.455 10.230 25.715 15.370 ;
      RECT 34.015 10.230 34.275 15.370 ;
      RECT 42.575 10.230 42.835 15.370 ;
      RECT 51.135 10.230 51.395 15.370 ;
      RECT 59.695 10.230 59.955 15.370 ;
      RECT 68.255 10.230 68.515 15.370 ;
      RECT 76.815 10.230 77.075 15.370 ;
      RECT 85.375 10.230 85.635 15.370 ;
      RECT 93.935 10.230 94.195 15.370 ;
      RECT 102.495 10.230 102.755 15.370 ;
      RECT 12.615 10.370 12.875 15.370 ;
      RECT 21.175 10.370 21.435 15.370 ;
      RECT 29.735 10.370 29.995 15.370 ;
      RECT 38.295 10.370 38.555 15.370 ;
      RECT 46.855 10.370 47.115 15.370 ;
      RECT 55.415 10.370 55.675 15.370 ;
      RECT 63.975 10.370 64.235 15.370 ;
      RECT 72.535 10.370 72.795 15.370 ;
      RECT 81.095 10.370 81.355 15.370 ;
      RECT 89.655 10.370 89.915 15.370 ;
      RECT 98.215 10.370 98.475 15.370 ;
      RECT 106.775 10.370 107.035 15.370 ;
      RECT 8.335 15.575 111.315 15.835 ;
      RECT 0.640 16.700 56.795 16.960 ;
      RECT 1.840 17.160 59.985 17.420 ;
      RECT 4.240 17.620 59.565 17.880 ;
      RECT 7.400 18.280 100.500 18.570 ;
      RECT 8.335 18.800 12.875 19.060 ;
      RECT 13.705 18.800 99.305 19.060 ;
      RECT 99.305 18.800 99.565 24.200 ;
      RECT 8.335 19.060 8.595 24.200 ;
      RECT 13.705 19.060 13.965 24.200 ;
      RECT 22.265 19.060 22.525 24.200 ;
      RECT 30.825 19.060 31.085 24.200 ;
      RECT 39.385 19.060 39.645 24.200 ;
      RECT 47.945 19.060 48.205 24.200 ;
      RECT 56.505 19.060 56.765 24.200 ;
      RECT 65.065 19.060 65.325 24.200 ;
      RECT 73.625 19.060 73.885 24.200 ;
      RECT 82.185 19.060 82.445 24.200 ;
      RECT 90.745 19.060 91.005 24.200 ;
      RECT 12.615 19.200 12.875 24.200 ;
      RECT 17.985 19.200 18.245 24.200 ;
      RECT 26.545 19.200 26.805 24.200 ;
      RECT 35.105 19.200 35.365 24.200 ;
      RECT 43.665 19.200 43.925 24.200 ;
      RECT 52.225 19.200 52.485 24.200 ;
      RECT 60.785 19.200 61.045 24.200 ;
      RECT 69.345 19.200 69.605 24.200 ;
      RECT 77.905 19.200 78.165 24.200 ;
      RECT 86.465 19.200 86.725 24.200 ;
      RECT 95.025 19.200 95.285 24.200 ;
      RECT 8.300 24.405 12.910 24.665 ;
      RECT 13.650 24.405 99.620 24.665 ;
      RECT 0.640 25.530 51.425 25.790 ;
      RECT 4.240 25.990 56.375 26.250 ;
      RECT 6.040 26.450 114.450 26.710 ;
      RECT 7.400 27.110 95.130 27.400 ;
      RECT 8.335 27.630 93.935 27.890 ;
      RECT 93.935 27.630 94.195 33.030 ;
      RECT 8.335 27.890 8.595 33.030 ;
      RECT 16.895 27.890 17.155 33.030 ;
      RECT 25.455 27.890 25.715 33.030 ;
      RECT 34.015 27.890 34.275 33.030 ;
      RECT 42.575 27.890 42.835 33.030 ;
      RECT 51.135 27.890 51.395 33.030 ;
      RECT 59.695 27.890 59.955 33.030 ;
      RECT 68.255 27.890 68.515 33.030 ;
      RECT 76.815 27.890 77.075 33.030 ;
      RECT 85.375 27.890 85.635 33.030 ;
      RECT 12.615 28.030 12.875 33.030 ;
      RECT 21.175 28.030 21.435 33.030 ;
      RECT 29.735 28.030 29.995 33.030 ;
      RECT 38.295 28.030 38.555 33.030 ;
      RECT 46.855 28.030 47.115 33.030 ;
      RECT 55.415 28.030 55.675 33.030 ;
      RECT 63.975 28.030 64.235 33.030 ;
      RECT 72.535 28.030 72.795 33.030 ;
      RECT 81.095 28.030 81.355 33.030 ;
      RECT 89.655 28.030 89.915 33.030 ;
      RECT 8.280 33.235 94.250 33.495 ;
      RECT 0.640 34.360 97.545 34.620 ;
      RECT 4.240 34.820 51.005 35.080 ;
      RECT 6.040 35.280 51.425 35.540 ;
      RECT 7.400 35.940 99.590 36.230 ;
      RECT 8.335 36.460 89.915 36.720 ;
      RECT 90.745 36.460 95.285 36.720 ;
      RECT 96.115 36.460 98.655 36.720 ;
      RECT 8.335 36.720 8.595 41.860 ;
      RECT 16.895 36.720 17.155 41.860 ;
      RECT 25.455 36.720 25.715 41.860 ;
      RECT 34.015 36.720 34.275 41.860 ;
      RECT 42.575 36.720 42.835 41.860 ;
      RECT 51.135 36.720 51.395 41.860 ;
      RECT 59.695 36.720 59.955 41.860 ;
      RECT 68.255 36.720 68.515 41.860 ;
      RECT 76.815 36.720 77.075 41.860 ;
      RECT 85.375 36.720 85.635 41.860 ;
      RECT 90.745 36.720 91.005 41.860 ;
      RECT 96.115 36.720 96.375 41.860 ;
      RECT 12.615 36.860 12.875 41.860 ;
      RECT 21.175 36.860 21.435 41.860 ;
      RECT 29.735 36.860 29.995 41.860 ;
      RECT 38.295 36.860 38.555 41.860 ;
      RECT 46.855 36.860 47.115 41.860 ;
      RECT 55.415 36.860 55.675 41.860 ;
      RECT 63.975 36.860 64.235 41.860 ;
      RECT 72.535 36.860 72.795 41.860 ;
      RECT 81.095 36.860 81.355 41.860 ;
      RECT 89.655 36.860 89.915 41.860 ;
      RECT 95.025 36.860 95.285 41.860 ;
      RECT 98.395 36.860 98.655 41.860 ;
      RECT 8.300 42.065 89.950 42.325 ;
      RECT 90.710 42.065 95.320 42.325 ;
      RECT 96.115 42.065 98.655 42.325 ;
      RECT 0.640 43.190 98.685 43.450 ;
      RECT 4.240 43.650 49.285 43.910 ;
      RECT 52.715 43.650 113.610 43.910 ;
      RECT 6.040 44.110 51.425 44.370 ;
      RECT 7.400 44.770 79.020 45.060 ;
      RECT 8.335 45.290 26.575 45.550 ;
      RECT 26.575 45.290 26.835 50.690 ;
      RECT 27.665 45.290 77.825 45.550 ;
      RECT 77.825 45.290 78.085 50.690 ;
      RECT 8.335 45.550 8.595 50.690 ;
      RECT 12.895 45.550 13.155 50.690 ;
      RECT 17.455 45.550 17.715 50.690 ;
      RECT 22.015 45.550 22.275 50.690 ;
      RECT 27.665 45.550 27.925 50.690 ;
      RECT 32.225 45.550 32.485 50.690 ;
      RECT 36.785 45.550 37.045 50.690 ;
      RECT 41.345 45.550 41.605 50.690 ;
      RECT 45.905 45.550 46.165 50.690 ;
      RECT 50.465 45.550 50.725 50.690 ;
      RECT 55.025 45.550 55.285 50.690 ;
      RECT 59.585 45.550 59.845 50.690 ;
      RECT 64.145 45.550 64.405 50.690 ;
      RECT 68.705 45.550 68.965 50.690 ;
      RECT 73.265 45.550 73.525 50.690 ;
      RECT 10.615 45.690 10.875 50.690 ;
      RECT 15.175 45.690 15.435 50.690 ;
      RECT 19.735 45.690 19.995 50.690 ;
      RECT 24.295 45.690 24.555 50.690 ;
      RECT 29.945 45.690 30.205 50.690 ;
      RECT 34.505 45.690 34.765 50.690 ;
      RECT 39.065 45.690 39.325 50.690 ;
      RECT 43.625 45.690 43.885 50.690 ;
      RECT 48.185 45.690 48.445 50.690 ;
      RECT 52.745 45.690 53.005 50.690 ;
      RECT 57.305 45.690 57.565 50.690 ;
      RECT 61.865 45.690 62.125 50.690 ;
      RECT 66.425 45.690 66.685 50.690 ;
      RECT 70.985 45.690 71.245 50.690 ;
      RECT 75.545 45.690 75.805 50.690 ;
      RECT 8.260 50.895 26.910 51.155 ;
      RECT 27.665 50.895 78.085 51.155 ;
      RECT 0.640 52.020 107.705 52.280 ;
      RECT 3.040 52.480 53.035 52.740 ;
      RECT 3.640 52.940 52.615 53.200 ;
      RECT 32.245 53.400 113.610 53.660 ;
      RECT 7.400 54.060 109.750 54.350 ;
      RECT 8.335 54.580 56.475 54.840 ;
      RECT 57.305 54.580 105.445 54.840 ;
      RECT 106.275 54.580 108.815 54.840 ;
      RECT 8.335 54.840 8.595 59.980 ;
      RECT 12.895 54.840 13.155 59.980 ;
      RECT 17.455 54.840 17.715 59.980 ;
      RECT 22.015 54.840 22.275 59.980 ;
      RECT 26.575 54.840 26.835 59.980 ;
      RECT 31.135 54.840 31.395 59.980 ;
      RECT 35.695 54.840 35.955 59.980 ;
      RECT 40.255 54.840 40.515 59.980 ;
      RECT 44.815 54.840 45.075 59.980 ;
      RECT 49.375 54.840 49.635 59.980 ;
      RECT 53.935 54.840 54.195 59.980 ;
      RECT 57.305 54.840 57.565 59.980 ;
      RECT 61.865 54.840 62.125 59.980 ;
      RECT 66.425 54.840 66.685 59.980 ;
      RECT 70.985 54.840 71.245 59.980 ;
      RECT 75.545 54.840 75.805 59.980 ;
      RECT 80.105 54.840 80.365 59.980 ;
      RECT 84.665 54.840 84.925 59.980 ;
      RECT 89.225 54.840 89.485 59.980 ;
      RECT 93.785 54.840 94.045 59.980 ;
      RECT 98.345 54.840 98.605 59.980 ;
      RECT 102.905 54.840 103.165 59.980 ;
      RECT 106.275 54.840 106.535 59.980 ;
      RECT 10.615 54.980 10.875 59.980 ;
      RECT 15.175 54.980 15.435 59.980 ;
      RECT 19.735 54.980 19.995 59.980 ;
      RECT 24.295 54.980 24.555 59.980 ;
      RECT 28.855 54.980 29.115 59.980 ;
      RECT 33.415 54.980 33.675 59.980 ;
      RECT 37.975 54.980 38.235 59.980 ;
      RECT 42.535 54.980 42.795 59.980 ;
      RECT 47.095 54.980 47.355 59.980 ;
      RECT 51.655 54.980 51.915 59.980 ;
      RECT 56.215 54.980 56.475 59.980 ;
      RECT 59.585 54.980 59.845 59.980 ;
      RECT 64.145 54.980 64.405 59.980 ;
      RECT 68.705 54.980 68.965 59.980 ;
      RECT 73.265 54.980 73.525 59.980 ;
      RECT 77.825 54.980 78.085 59.980 ;
      RECT 82.385 54.980 82.645 59.980 ;
      RECT 86.945 54.980 87.205 59.980 ;
      RECT 91.505 54.980 91.765 59.980 ;
      RECT 96.065 54.980 96.325 59.980 ;
      RECT 100.625 54.980 100.885 59.980 ;
      RECT 105.185 54.980 105.445 59.980 ;
      RECT 108.555 54.980 108.815 59.980 ;
      RECT 8.320 60.185 56.490 60.445 ;
      RECT 57.290 60.185 105.460 60.445 ;
      RECT 106.275 60.185 108.815 60.445 ;
      RECT 0.640 61.310 108.845 61.570 ;
      RECT 3.040 61.770 82.675 62.030 ;
      RECT 3.640 62.230 81.535 62.490 ;
      RECT 7.400 62.890 13.180 63.180 ;
      RECT 8.335 63.405 9.875 63.665 ;
      RECT 10.705 63.405 10.965 64.815 ;
      RECT 10.965 63.405 12.245 63.665 ;
      RECT 8.335 63.665 8.595 73.815 ;
      RECT 9.615 63.805 9.875 73.815 ;
      RECT 11.985 63.805 12.245 64.815 ;
      RECT 10.705 65.015 12.245 65.275 ;
      RECT 8.335 74.015 9.875 74.275 ;
      RECT 0.640 75.140 58.890 75.400 ;
      RECT 2.440 75.600 11.635 75.860 ;
      RECT 3.040 76.060 12.275 76.320 ;
      RECT 4.240 76.520 9.265 76.780 ;
      RECT 7.400 77.180 110.065 77.510 ;
      RECT 7.400 77.510 7.730 79.880 ;
      RECT 109.735 77.510 110.065 80.210 ;
      RECT 8.210 77.990 10.370 79.400 ;
      RECT 18.100 77.990 20.260 79.400 ;
      RECT 21.620 77.990 23.780 79.400 ;
      RECT 107.095 77.990 109.255 79.400 ;
      RECT 7.400 79.880 109.735 80.210 ;
      RECT 0.640 80.610 58.335 80.870 ;
      RECT 108.015 80.610 113.610 80.870 ;
      RECT 1.240 81.070 92.965 81.330 ;
      RECT 1.840 81.530 53.825 81.790 ;
      RECT 4.840 81.990 19.340 82.250 ;
      RECT 5.440 82.450 9.450 82.710 ;
      RECT 7.400 83.110 60.380 83.400 ;
      RECT 61.980 83.110 96.990 83.400 ;
      RECT 62.915 83.590 64.455 83.850 ;
      RECT 65.285 83.590 68.105 83.850 ;
      RECT 68.935 83.590 71.755 83.850 ;
      RECT 72.585 83.590 75.405 83.850 ;
      RECT 76.235 83.590 79.055 83.850 ;
      RECT 79.885 83.590 82.705 83.850 ;
      RECT 83.535 83.590 86.355 83.850 ;
      RECT 87.185 83.590 88.725 83.850 ;
      RECT 8.335 83.630 10.875 83.890 ;
      RECT 11.705 83.630 16.265 83.890 ;
      RECT 16.265 83.630 16.525 88.030 ;
      RECT 17.355 83.630 21.915 83.890 ;
      RECT 21.915 83.630 22.175 88.030 ;
      RECT 23.005 83.630 27.565 83.890 ;
      RECT 27.565 83.630 27.825 88.030 ;
      RECT 28.655 83.630 33.215 83.890 ;
      RECT 33.215 83.630 33.475 88.030 ;
      RECT 34.305 83.630 38.865 83.890 ;
      RECT 38.865 83.630 39.125 88.030 ;
      RECT 39.955 83.630 44.515 83.890 ;
      RECT 44.515 83.630 44.775 88.030 ;
      RECT 45.605 83.630 50.165 83.890 ;
      RECT 50.165 83.630 50.425 88.030 ;
      RECT 51.255 83.630 55.815 83.890 ;
      RECT 55.815 83.630 56.075 88.030 ;
      RECT 56.905 83.630 59.445 83.890 ;
      RECT 89.555 83.630 95.795 83.890 ;
      RECT 95.795 83.630 96.055 88.655 ;
      RECT 62.915 83.850 63.175 88.240 ;
      RECT 65.285 83.850 65.545 88.240 ;
      RECT 67.845 83.850 68.105 88.240 ;
      RECT 68.935 83.850 69.195 88.240 ;
      RECT 71.495 83.850 71.755 88.240 ;
      RECT 72.585 83.850 72.845 88.240 ;
      RECT 75.145 83.850 75.405 88.240 ;
      RECT 76.235 83.850 76.495 88.240 ;
      RECT 78.795 83.850 79.055 88.240 ;
      RECT 79.885 83.850 80.145 88.240 ;
      RECT 82.445 83.850 82.705 88.240 ;
      RECT 83.535 83.850 83.795 88.240 ;
      RECT 86.095 83.850 86.355 88.240 ;
      RECT 87.185 83.850 87.445 88.240 ;
      RECT 8.335 83.890 8.595 88.030 ;
      RECT 11.705 83.890 11.965 88.030 ;
      RECT 17.355 83.890 17.615 88.030 ;
      RECT 23.005 83.890 23.265 88.030 ;
      RECT 28.655 83.890 28.915 88.030 ;
      RECT 34.305 83.890 34.565 88.030 ;
      RECT 39.955 83.890 40.215 88.030 ;
      RECT 45.605 83.890 45.865 88.030 ;
      RECT 51.255 83.890 51.515 88.030 ;
      RECT 56.905 83.890 57.165 88.030 ;
      RECT 89.555 83.890 89.815 88.655 ;
      RECT 91.115 83.890 91.375 88.655 ;
      RECT 92.675 83.890 92.935 88.655 ;
      RECT 94.235 83.890 94.495 88.655 ;
      RECT 64.195 83.990 64.455 88.240 ;
      RECT 66.565 83.990 66.825 88.240 ;
      RECT 70.215 83.990 70.475 88.240 ;
      RECT 73.865 83.990 74.125 88.240 ;
      RECT 77.515 83.990 77.775 88.240 ;
      RECT 81.165 83.990 81.425 88.240 ;
      RECT 84.815 83.990 85.075 88.240 ;
      RECT 88.465 83.990 88.725 88.240 ;
      RECT 10.615 84.030 10.875 88.030 ;
      RECT 13.985 84.030 14.245 88.030 ;
      RECT 19.635 84.030 19.895 88.030 ;
      RECT 25.285 84.030 25.545 88.030 ;
      RECT 30.935 84.030 31.195 88.030 ;
      RECT 36.585 84.030 36.845 88.030 ;
      RECT 42.235 84.030 42.495 88.030 ;
      RECT 47.885 84.030 48.145 88.030 ;
      RECT 53.535 84.030 53.795 88.030 ;
      RECT 59.185 84.030 59.445 88.030 ;
      RECT 90.335 84.030 90.595 88.655 ;
      RECT 91.895 84.030 92.155 88.655 ;
      RECT 93.455 84.030 93.715 88.655 ;
      RECT 95.015 84.030 95.275 88.655 ;
      RECT 8.335 88.235 10.875 88.495 ;
      RECT 11.630 88.235 16.600 88.495 ;
      RECT 17.280 88.235 22.250 88.495 ;
      RECT 22.930 88.235 27.900 88.495 ;
      RECT 28.580 88.235 33.550 88.495 ;
      RECT 34.230 88.235 39.200 88.495 ;
      RECT 39.880 88.235 44.850 88.495 ;
      RECT 45.530 88.235 50.500 88.495 ;
      RECT 51.180 88.235 56.150 88.495 ;
      RECT 56.905 88.235 59.445 88.495 ;
      RECT 62.915 88.405 64.455 88.665 ;
      RECT 65.285 88.405 68.105 88.665 ;
      RECT 68.935 88.405 71.755 88.665 ;
      RECT 72.585 88.405 75.405 88.665 ;
      RECT 76.235 88.405 79.055 88.665 ;
      RECT 79.885 88.405 82.705 88.665 ;
      RECT 83.535 88.405 86.355 88.665 ;
      RECT 87.185 88.405 88.725 88.665 ;
      RECT 89.555 88.860 96.055 89.120 ;
      RECT 1.000 89.985 53.405 90.245 ;
      RECT 67.505 89.985 114.210 90.245 ;
      RECT 1.000 90.445 47.755 90.705 ;
      RECT 80.295 90.445 114.810 90.705 ;
      RECT 0.640 90.905 59.475 91.165 ;
      RECT 1.240 91.365 88.755 91.625 ;
      RECT 4.840 91.825 92.545 92.085 ;
      RECT 6.040 92.285 92.965 92.545 ;
      RECT 13.955 92.745 84.685 93.005 ;
      RECT 7.400 93.405 88.240 93.695 ;
      RECT 8.335 93.925 12.875 94.185 ;
      RECT 13.705 93.925 22.265 94.185 ;
      RECT 22.265 93.925 22.525 99.325 ;
      RECT 23.355 93.925 31.915 94.185 ;
      RECT 31.915 93.925 32.175 99.325 ;
      RECT 33.005 93.925 41.565 94.185 ;
      RECT 41.565 93.925 41.825 99.325 ;
      RECT 42.655 93.925 47.195 94.185 ;
      RECT 48.025 93.925 48.285 94.745 ;
      RECT 48.285 93.925 60.565 94.185 ;
      RECT 61.395 93.925 61.655 94.745 ;
      RECT 61.655 93.925 73.935 94.185 ;
      RECT 74.765 93.925 75.025 94.745 ;
      RECT 75.025 93.925 87.305 94.185 ;
      RECT 8.335 94.185 8.595 99.325 ;
      RECT 13.705 94.185 13.965 99.325 ;
      RECT 23.355 94.185 23.615 99.325 ;
      RECT 33.005 94.185 33.265 99.325 ;
      RECT 42.655 94.185 42.915 99.325 ;
      RECT 12.615 94.325 12.875 99.325 ;
      RECT 17.985 94.325 18.245 99.325 ;
      RECT 27.635 94.325 27.895 99.325 ;
      RECT 37.285 94.325 37.545 99.325 ;
      RECT 46.935 94.325 47.195 99.325 ;
      RECT 60.305 94.325 60.565 94.745 ;
      RECT 73.675 94.325 73.935 94.745 ;
      RECT 87.045 94.325 87.305 94.745 ;
      RECT 48.025 94.950 60.565 95.210 ;
      RECT 61.395 94.950 73.935 95.210 ;
      RECT 74.765 94.950 87.305 95.210 ;
      RECT 8.300 99.530 12.910 99.790 ;
      RECT 13.650 99.530 22.580 99.790 ;
      RECT 23.300 99.530 32.230 99.790 ;
      RECT 32.950 99.530 41.880 99.790 ;
      RECT 42.620 99.530 47.230 99.790 ;
      RECT 0.640 100.655 81.195 100.915 ;
      RECT 2.440 101.115 87.335 101.375 ;
      RECT 3.040 101.575 37.155 101.835 ;
      RECT 60.275 101.575 114.210 101.835 ;
      RECT 3.640 102.035 18.275 102.295 ;
      RECT 73.645 102.035 114.810 102.295 ;
      RECT 4.240 102.495 37.575 102.755 ;
    LAYER met2 ;
      RECT 0.670 0.140 0.930 100.945 ;
      RECT 10.055 0.140 10.315 1.305 ;
      RECT 10.475 0.140 10.735 1.810 ;
      RECT 5.950 1.990 6.450 2.490 ;
      RECT 6.070 2.490 6.330 92.575 ;
      RECT 12.585 4.290 12.905 4.550 ;
      RECT 12.615 4.550 12.875 8.540 ;
      RECT 10.475 7.095 10.735 8.540 ;
      RECT 59.275 8.220 59.535 9.755 ;
      RECT 59.695 8.220 59.955 10.260 ;
      RECT 12.585 12.740 107.065 13.000 ;
      RECT 59.695 13.000 59.955 17.450 ;
      RECT 59.275 15.545 59.535 17.910 ;
      RECT 10.475 16.670 10.735 19.090 ;
      RECT 53.820 16.670 54.080 18.585 ;
      RECT 56.505 16.670 56.765 19.090 ;
      RECT 1.870 17.130 2.130 81.820 ;
      RECT 4.270 17.590 4.530 102.785 ;
      RECT 12.585 21.570 12.905 21.830 ;
      RECT 17.955 21.570 95.315 21.830 ;
      RECT 12.615 21.830 12.875 26.280 ;
      RECT 56.505 21.830 56.765 26.740 ;
      RECT 10.475 24.375 10.735 26.280 ;
      RECT 56.085 24.375 56.345 26.280 ;
      RECT 5.350 24.950 5.850 25.450 ;
      RECT 5.470 25.450 5.730 82.740 ;
      RECT 50.715 25.500 50.975 27.415 ;
      RECT 51.135 25.500 51.395 27.920 ;
      RECT 12.585 30.400 89.945 30.660 ;
      RECT 51.135 30.660 51.395 35.570 ;
      RECT 50.715 33.205 50.975 35.110 ;
      RECT 48.995 34.330 49.255 36.750 ;
      RECT 53.365 34.330 53.625 36.245 ;
      RECT 92.885 34.330 93.145 36.750 ;
      RECT 97.255 34.330 97.515 36.750 ;
      RECT 12.585 39.230 89.945 39.490 ;
      RECT 94.995 39.230 95.315 39.490 ;
      RECT 98.365 39.230 98.685 39.490 ;
      RECT 51.135 39.490 51.395 44.400 ;
      RECT 95.025 39.490 95.285 43.480 ;
      RECT 98.395 39.490 98.655 43.480 ;
      RECT 48.995 42.035 49.255 43.940 ;
      RECT 92.885 42.035 93.145 43.480 ;
      RECT 97.255 42.035 97.515 43.480 ;
      RECT 17.455 43.160 17.715 45.580 ;
      RECT 43.080 43.160 43.340 45.075 ;
      RECT 52.745 43.620 53.005 45.580 ;
      RECT 113.320 43.620 113.580 80.900 ;
      RECT 10.585 48.060 24.585 48.320 ;
      RECT 29.915 48.060 75.835 48.320 ;
      RECT 17.455 48.320 17.715 53.230 ;
      RECT 52.745 48.320 53.005 52.770 ;
      RECT 17.035 50.865 17.295 53.230 ;
      RECT 52.325 50.865 52.585 53.230 ;
      RECT 58.445 51.990 58.705 54.365 ;
      RECT 107.415 51.990 107.675 54.870 ;
      RECT 3.070 52.450 3.330 101.865 ;
      RECT 3.670 52.910 3.930 102.325 ;
      RECT 32.275 53.370 32.535 54.870 ;
      RECT 81.245 53.370 81.505 54.870 ;
      RECT 10.585 57.350 56.505 57.610 ;
      RECT 59.555 57.350 105.475 57.610 ;
      RECT 108.525 57.350 108.845 57.610 ;
      RECT 33.415 57.610 33.675 62.060 ;
      RECT 82.385 57.610 82.645 62.060 ;
      RECT 108.555 57.610 108.815 61.600 ;
      RECT 32.275 60.155 32.535 62.520 ;
      RECT 81.245 60.155 81.505 62.520 ;
      RECT 107.415 60.155 107.675 61.600 ;
      RECT 8.975 61.280 9.235 63.695 ;
      RECT 10.160 61.280 10.420 63.195 ;
      RECT 11.345 61.280 11.605 63.695 ;
      RECT 11.955 64.180 12.275 64.440 ;
      RECT 11.985 64.440 12.245 76.350 ;
      RECT 11.345 64.985 11.605 75.890 ;
      RECT 9.585 68.680 9.905 68.940 ;
      RECT 9.615 68.940 9.875 75.890 ;
      RECT 8.975 73.985 9.235 76.810 ;
      RECT 58.600 75.110 58.860 77.505 ;
      RECT 2.470 75.570 2.730 101.405 ;
      RECT 9.160 78.535 9.420 82.740 ;
      RECT 19.050 78.535 19.310 82.280 ;
      RECT 22.570 78.535 22.830 80.900 ;
      RECT 108.045 78.535 108.305 80.900 ;
      RECT 9.580 80.580 9.840 83.920 ;
      RECT 33.760 80.580 34.020 83.415 ;
      RECT 58.045 80.580 58.305 83.920 ;
      RECT 1.270 81.040 1.530 103.415 ;
      RECT 63.555 81.040 63.815 83.880 ;
      RECT 66.565 81.040 66.825 83.880 ;
      RECT 70.215 81.040 70.475 83.880 ;
      RECT 73.865 81.040 74.125 83.880 ;
      RECT 77.515 81.040 77.775 83.880 ;
      RECT 79.355 81.040 79.615 83.415 ;
      RECT 81.165 81.040 81.425 83.880 ;
      RECT 84.815 81.040 85.075 83.880 ;
      RECT 87.825 81.040 88.085 83.880 ;
      RECT 92.675 81.040 92.935 83.920 ;
      RECT 13.985 81.500 14.245 83.920 ;
      RECT 19.635 81.500 19.895 83.920 ;
      RECT 25.285 81.500 25.545 83.920 ;
      RECT 30.935 81.500 31.195 83.920 ;
      RECT 36.585 81.500 36.845 83.920 ;
      RECT 42.235 81.500 42.495 83.920 ;
      RECT 47.885 81.500 48.145 83.920 ;
      RECT 53.535 81.500 53.795 83.920 ;
      RECT 4.870 81.960 5.130 92.115 ;
      RECT 10.585 85.900 10.905 86.160 ;
      RECT 13.955 85.900 14.275 86.160 ;
      RECT 19.605 85.900 19.925 86.160 ;
      RECT 25.255 85.900 25.575 86.160 ;
      RECT 30.905 85.900 31.225 86.160 ;
      RECT 36.555 85.900 36.875 86.160 ;
      RECT 42.205 85.900 42.525 86.160 ;
      RECT 47.855 85.900 48.175 86.160 ;
      RECT 53.505 85.900 53.825 86.160 ;
      RECT 59.155 85.900 59.475 86.160 ;
      RECT 64.165 85.985 64.485 86.245 ;
      RECT 66.535 85.985 66.855 86.245 ;
      RECT 70.185 85.985 70.505 86.245 ;
      RECT 73.835 85.985 74.155 86.245 ;
      RECT 77.485 85.985 77.805 86.245 ;
      RECT 81.135 85.985 81.455 86.245 ;
      RECT 84.785 85.985 85.105 86.245 ;
      RECT 88.435 85.985 88.755 86.245 ;
      RECT 10.615 86.160 10.875 91.195 ;
      RECT 13.985 86.160 14.245 93.035 ;
      RECT 19.635 86.160 19.895 92.115 ;
      RECT 25.285 86.160 25.545 92.115 ;
      RECT 30.935 86.160 31.195 93.035 ;
      RECT 36.585 86.160 36.845 93.035 ;
      RECT 42.235 86.160 42.495 92.115 ;
      RECT 47.885 86.160 48.145 92.115 ;
      RECT 53.535 86.160 53.795 93.035 ;
      RECT 59.185 86.160 59.445 91.195 ;
      RECT 90.305 86.210 95.305 86.470 ;
      RECT 64.195 86.245 64.455 91.655 ;
      RECT 66.565 86.245 66.825 93.035 ;
      RECT 70.215 86.245 70.475 92.115 ;
      RECT 73.865 86.245 74.125 93.035 ;
      RECT 77.515 86.245 77.775 92.115 ;
      RECT 81.165 86.245 81.425 93.035 ;
      RECT 84.815 86.245 85.075 92.115 ;
      RECT 88.465 86.245 88.725 91.655 ;
      RECT 92.675 86.470 92.935 92.575 ;
      RECT 9.475 88.205 9.735 91.195 ;
      RECT 13.565 88.205 13.825 90.275 ;
      RECT 19.215 88.205 19.475 90.735 ;
      RECT 24.865 88.205 25.125 90.735 ;
      RECT 30.515 88.205 30.775 90.275 ;
      RECT 36.165 88.205 36.425 90.275 ;
      RECT 41.815 88.205 42.075 90.735 ;
      RECT 47.465 88.205 47.725 90.735 ;
      RECT 53.115 88.205 53.375 90.275 ;
      RECT 58.045 88.205 58.305 91.195 ;
      RECT 63.555 88.375 63.815 91.655 ;
      RECT 66.145 88.375 66.405 93.035 ;
      RECT 69.795 88.375 70.055 93.035 ;
      RECT 73.445 88.375 73.705 93.035 ;
      RECT 77.095 88.375 77.355 93.035 ;
      RECT 80.745 88.375 81.005 93.035 ;
      RECT 84.395 88.375 84.655 93.035 ;
      RECT 87.825 88.375 88.085 91.655 ;
      RECT 92.255 88.830 92.515 92.115 ;
      RECT 67.535 89.955 67.795 94.215 ;
      RECT 113.920 89.955 114.180 101.865 ;
      RECT 80.325 90.415 80.585 94.215 ;
      RECT 114.520 90.415 114.780 102.325 ;
      RECT 10.195 91.335 10.455 94.215 ;
      RECT 17.985 91.335 18.245 94.215 ;
      RECT 27.635 91.335 27.895 94.215 ;
      RECT 37.285 91.335 37.545 94.215 ;
      RECT 44.795 91.335 45.055 94.215 ;
      RECT 48.305 91.335 48.565 93.710 ;
      RECT 54.165 91.335 54.425 94.215 ;
      RECT 60.275 94.405 60.595 94.665 ;
      RECT 73.645 94.405 73.965 94.665 ;
      RECT 87.015 94.405 87.335 94.665 ;
      RECT 60.305 94.665 60.565 101.865 ;
      RECT 73.675 94.665 73.935 102.325 ;
      RECT 87.045 94.665 87.305 101.405 ;
      RECT 54.165 94.920 54.425 100.945 ;
      RECT 67.535 94.920 67.795 100.945 ;
      RECT 80.905 94.920 81.165 100.945 ;
      RECT 12.585 96.695 12.905 96.955 ;
      RECT 17.955 96.695 18.275 96.955 ;
      RECT 27.605 96.695 27.925 96.955 ;
      RECT 37.255 96.695 37.575 96.955 ;
      RECT 46.905 96.695 47.225 96.955 ;
      RECT 12.615 96.955 12.875 103.415 ;
      RECT 17.985 96.955 18.245 102.325 ;
      RECT 27.635 96.955 27.895 101.865 ;
      RECT 37.285 96.955 37.545 102.785 ;
      RECT 46.935 96.955 47.195 103.415 ;
      RECT 10.475 99.500 10.735 103.415 ;
      RECT 17.565 99.500 17.825 101.865 ;
      RECT 27.215 99.500 27.475 101.865 ;
      RECT 36.865 99.500 37.125 101.865 ;
      RECT 44.795 99.500 45.055 103.415 ;
    LAYER met3 ;
      RECT 7.400 1.600 33.890 27.090 ;
      RECT 5.950 1.990 7.400 2.490 ;
      RECT 5.350 24.950 5.850 26.200 ;
    LAYER met4 ;
      RECT 8.540 1.740 33.750 26.950 ;
      RECT 5.350 25.700 8.540 26.200 ;
  END
END sensor_buffer

END LIBRARY
