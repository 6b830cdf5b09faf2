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
  SIZE 114.850 BY 110.190 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 91.450 1.000 91.710 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 90.990 1.000 91.250 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 113.850 34.900 114.850 35.160 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 109.590 114.850 110.190 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 114.850 0.600 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 9.200 1.000 15.610 1.290 ;
      RECT 9.200 1.290 9.490 7.560 ;
      RECT 15.320 1.290 15.610 7.560 ;
      RECT 10.180 1.920 10.350 6.920 ;
      RECT 14.460 1.920 14.630 6.920 ;
      RECT 10.120 7.155 14.690 7.325 ;
      RECT 9.200 7.560 15.610 7.850 ;
      RECT 9.200 9.450 114.050 9.740 ;
      RECT 9.200 9.740 9.490 16.010 ;
      RECT 113.760 9.740 114.050 16.300 ;
      RECT 10.180 10.370 10.350 15.370 ;
      RECT 14.460 10.370 14.630 15.370 ;
      RECT 18.740 10.370 18.910 15.370 ;
      RECT 23.020 10.370 23.190 15.370 ;
      RECT 27.300 10.370 27.470 15.370 ;
      RECT 31.580 10.370 31.750 15.370 ;
      RECT 35.860 10.370 36.030 15.370 ;
      RECT 40.140 10.370 40.310 15.370 ;
      RECT 44.420 10.370 44.590 15.370 ;
      RECT 48.700 10.370 48.870 15.370 ;
      RECT 52.980 10.370 53.150 15.370 ;
      RECT 57.260 10.370 57.430 15.370 ;
      RECT 61.540 10.370 61.710 15.370 ;
      RECT 65.820 10.370 65.990 15.370 ;
      RECT 70.100 10.370 70.270 15.370 ;
      RECT 74.380 10.370 74.550 15.370 ;
      RECT 78.660 10.370 78.830 15.370 ;
      RECT 82.940 10.370 83.110 15.370 ;
      RECT 87.220 10.370 87.390 15.370 ;
      RECT 91.500 10.370 91.670 15.370 ;
      RECT 95.780 10.370 95.950 15.370 ;
      RECT 100.060 10.370 100.230 15.370 ;
      RECT 104.340 10.370 104.510 15.370 ;
      RECT 108.620 10.370 108.790 15.370 ;
      RECT 112.900 10.370 113.070 15.370 ;
      RECT 10.120 15.605 113.130 15.775 ;
      RECT 9.200 16.010 113.760 16.300 ;
      RECT 9.200 18.280 15.610 18.570 ;
      RECT 9.200 18.570 9.490 24.840 ;
      RECT 15.320 18.570 15.610 24.840 ;
      RECT 10.180 19.200 10.350 24.200 ;
      RECT 14.460 19.200 14.630 24.200 ;
      RECT 10.120 24.435 14.690 24.605 ;
      RECT 9.200 24.840 15.610 25.130 ;
      RECT 9.200 26.730 92.650 27.020 ;
      RECT 9.200 27.020 9.490 33.290 ;
      RECT 92.360 27.020 92.650 33.580 ;
      RECT 10.180 27.650 10.350 32.650 ;
      RECT 14.460 27.650 14.630 32.650 ;
      RECT 18.740 27.650 18.910 32.650 ;
      RECT 23.020 27.650 23.190 32.650 ;
      RECT 27.300 27.650 27.470 32.650 ;
      RECT 31.580 27.650 31.750 32.650 ;
      RECT 35.860 27.650 36.030 32.650 ;
      RECT 40.140 27.650 40.310 32.650 ;
      RECT 44.420 27.650 44.590 32.650 ;
      RECT 48.700 27.650 48.870 32.650 ;
      RECT 52.980 27.650 53.150 32.650 ;
      RECT 57.260 27.650 57.430 32.650 ;
      RECT 61.540 27.650 61.710 32.650 ;
      RECT 65.820 27.650 65.990 32.650 ;
      RECT 70.100 27.650 70.270 32.650 ;
      RECT 74.380 27.650 74.550 32.650 ;
      RECT 78.660 27.650 78.830 32.650 ;
      RECT 82.940 27.650 83.110 32.650 ;
      RECT 87.220 27.650 87.390 32.650 ;
      RECT 91.500 27.650 91.670 32.650 ;
      RECT 10.120 32.885 91.730 33.055 ;
      RECT 9.200 33.290 92.360 33.580 ;
      RECT 9.200 35.560 92.650 35.850 ;
      RECT 9.200 35.850 9.490 42.120 ;
      RECT 92.360 35.850 92.650 42.410 ;
      RECT 10.180 36.480 10.350 41.480 ;
      RECT 14.460 36.480 14.630 41.480 ;
      RECT 18.740 36.480 18.910 41.480 ;
      RECT 23.020 36.480 23.190 41.480 ;
      RECT 27.300 36.480 27.470 41.480 ;
      RECT 31.580 36.480 31.750 41.480 ;
      RECT 35.860 36.480 36.030 41.480 ;
      RECT 40.140 36.480 40.310 41.480 ;
      RECT 44.420 36.480 44.590 41.480 ;
      RECT 48.700 36.480 48.870 41.480 ;
      RECT 52.980 36.480 53.150 41.480 ;
      RECT 57.260 36.480 57.430 41.480 ;
      RECT 61.540 36.480 61.710 41.480 ;
      RECT 65.820 36.480 65.990 41.480 ;
      RECT 70.100 36.480 70.270 41.480 ;
      RECT 74.380 36.480 74.550 41.480 ;
      RECT 78.660 36.480 78.830 41.480 ;
      RECT 82.940 36.480 83.110 41.480 ;
      RECT 87.220 36.480 87.390 41.480 ;
      RECT 91.500 36.480 91.670 41.480 ;
      RECT 10.120 41.715 91.730 41.885 ;
      RECT 9.200 42.120 92.360 42.410 ;
      RECT 9.200 44.850 89.560 45.140 ;
      RECT 9.200 45.140 9.490 51.410 ;
      RECT 89.270 45.140 89.560 51.700 ;
      RECT 10.180 45.770 10.350 50.770 ;
      RECT 14.460 45.770 14.630 50.770 ;
      RECT 15.550 45.770 15.720 50.770 ;
      RECT 17.830 45.770 18.000 50.770 ;
      RECT 18.920 45.770 19.090 50.770 ;
      RECT 21.200 45.770 21.370 50.770 ;
      RECT 23.480 45.770 23.650 50.770 ;
      RECT 25.760 45.770 25.930 50.770 ;
      RECT 28.040 45.770 28.210 50.770 ;
      RECT 30.320 45.770 30.490 50.770 ;
      RECT 32.600 45.770 32.770 50.770 ;
      RECT 34.880 45.770 35.050 50.770 ;
      RECT 37.160 45.770 37.330 50.770 ;
      RECT 38.250 45.770 38.420 50.770 ;
      RECT 40.530 45.770 40.700 50.770 ;
      RECT 42.810 45.770 42.980 50.770 ;
      RECT 45.090 45.770 45.260 50.770 ;
      RECT 47.370 45.770 47.540 50.770 ;
      RECT 49.650 45.770 49.820 50.770 ;
      RECT 51.930 45.770 52.100 50.770 ;
      RECT 54.210 45.770 54.380 50.770 ;
      RECT 56.490 45.770 56.660 50.770 ;
      RECT 58.770 45.770 58.940 50.770 ;
      RECT 61.050 45.770 61.220 50.770 ;
      RECT 63.330 45.770 63.500 50.770 ;
      RECT 65.610 45.770 65.780 50.770 ;
      RECT 67.890 45.770 68.060 50.770 ;
      RECT 70.170 45.770 70.340 50.770 ;
      RECT 72.450 45.770 72.620 50.770 ;
      RECT 74.730 45.770 74.900 50.770 ;
      RECT 77.010 45.770 77.180 50.770 ;
      RECT 79.290 45.770 79.460 50.770 ;
      RECT 81.570 45.770 81.740 50.770 ;
      RECT 83.850 45.770 84.020 50.770 ;
      RECT 86.130 45.770 86.300 50.770 ;
      RECT 88.410 45.770 88.580 50.770 ;
      RECT 10.120 51.005 14.690 51.175 ;
      RECT 15.490 51.005 18.060 51.175 ;
      RECT 18.860 51.005 37.390 51.175 ;
      RECT 38.190 51.005 88.640 51.175 ;
      RECT 9.200 51.410 89.270 51.700 ;
      RECT 9.200 54.140 59.210 54.430 ;
      RECT 9.200 54.430 9.490 60.700 ;
      RECT 58.920 54.430 59.210 60.990 ;
      RECT 10.180 55.060 10.350 60.060 ;
      RECT 12.460 55.060 12.630 60.060 ;
      RECT 14.740 55.060 14.910 60.060 ;
      RECT 17.020 55.060 17.190 60.060 ;
      RECT 19.300 55.060 19.470 60.060 ;
      RECT 21.580 55.060 21.750 60.060 ;
      RECT 23.860 55.060 24.030 60.060 ;
      RECT 26.140 55.060 26.310 60.060 ;
      RECT 28.420 55.060 28.590 60.060 ;
      RECT 30.700 55.060 30.870 60.060 ;
      RECT 32.980 55.060 33.150 60.060 ;
      RECT 35.260 55.060 35.430 60.060 ;
      RECT 37.540 55.060 37.710 60.060 ;
      RECT 39.820 55.060 39.990 60.060 ;
      RECT 42.100 55.060 42.270 60.060 ;
      RECT 44.380 55.060 44.550 60.060 ;
      RECT 46.660 55.060 46.830 60.060 ;
      RECT 48.940 55.060 49.110 60.060 ;
      RECT 51.220 55.060 51.390 60.060 ;
      RECT 53.500 55.060 53.670 60.060 ;
      RECT 55.780 55.060 55.950 60.060 ;
      RECT 58.060 55.060 58.230 60.060 ;
      RECT 10.120 60.295 58.290 60.465 ;
      RECT 9.200 60.700 58.920 60.990 ;
      RECT 9.200 63.430 67.320 63.720 ;
      RECT 9.200 63.720 9.490 74.990 ;
      RECT 67.030 63.720 67.320 75.280 ;
      RECT 64.890 64.345 65.060 65.355 ;
      RECT 66.170 64.345 66.340 65.355 ;
      RECT 10.180 64.350 10.350 69.350 ;
      RECT 12.460 64.350 12.630 69.350 ;
      RECT 14.740 64.350 14.910 69.350 ;
      RECT 17.020 64.350 17.190 69.350 ;
      RECT 19.300 64.350 19.470 69.350 ;
      RECT 21.580 64.350 21.750 69.350 ;
      RECT 23.860 64.350 24.030 69.350 ;
      RECT 26.140 64.350 26.310 69.350 ;
      RECT 28.420 64.350 28.590 69.350 ;
      RECT 30.700 64.350 30.870 69.350 ;
      RECT 32.980 64.350 33.150 69.350 ;
      RECT 35.260 64.350 35.430 69.350 ;
      RECT 37.540 64.350 37.710 69.350 ;
      RECT 39.820 64.350 39.990 69.350 ;
      RECT 42.100 64.350 42.270 69.350 ;
      RECT 44.380 64.350 44.550 69.350 ;
      RECT 46.660 64.350 46.830 69.350 ;
      RECT 48.940 64.350 49.110 69.350 ;
      RECT 51.220 64.350 51.390 69.350 ;
      RECT 53.500 64.350 53.670 69.350 ;
      RECT 55.780 64.350 55.950 69.350 ;
      RECT 58.060 64.350 58.230 69.350 ;
      RECT 59.150 64.350 59.320 69.350 ;
      RECT 61.430 64.350 61.600 69.350 ;
      RECT 62.520 64.350 62.690 74.350 ;
      RECT 63.800 64.350 63.970 74.350 ;
      RECT 64.830 65.585 66.400 65.755 ;
      RECT 10.120 69.585 58.290 69.755 ;
      RECT 59.090 69.585 61.660 69.755 ;
      RECT 62.460 74.585 64.030 74.755 ;
      RECT 9.200 74.990 67.030 75.280 ;
      RECT 9.200 78.180 94.170 78.510 ;
      RECT 9.200 78.510 9.530 80.880 ;
      RECT 93.840 78.510 94.170 81.210 ;
      RECT 10.010 78.990 12.170 80.400 ;
      RECT 20.270 78.990 22.430 80.400 ;
      RECT 23.790 78.990 25.950 80.400 ;
      RECT 91.200 78.990 93.360 80.400 ;
      RECT 9.200 80.880 93.840 81.210 ;
      RECT 9.200 84.570 62.180 84.860 ;
      RECT 63.780 84.570 91.460 84.860 ;
      RECT 9.200 84.860 9.490 90.130 ;
      RECT 61.890 84.860 62.180 90.420 ;
      RECT 63.780 84.860 64.070 90.300 ;
      RECT 91.170 84.860 91.460 90.590 ;
      RECT 10.180 85.455 10.350 89.525 ;
      RECT 12.460 85.455 12.630 89.525 ;
      RECT 13.550 85.455 13.720 89.525 ;
      RECT 15.830 85.455 16.000 89.525 ;
      RECT 18.110 85.455 18.280 89.525 ;
      RECT 19.200 85.455 19.370 89.525 ;
      RECT 21.480 85.455 21.650 89.525 ;
      RECT 23.760 85.455 23.930 89.525 ;
      RECT 24.850 85.455 25.020 89.525 ;
      RECT 27.130 85.455 27.300 89.525 ;
      RECT 29.410 85.455 29.580 89.525 ;
      RECT 30.500 85.455 30.670 89.525 ;
      RECT 32.780 85.455 32.950 89.525 ;
      RECT 35.060 85.455 35.230 89.525 ;
      RECT 36.150 85.455 36.320 89.525 ;
      RECT 38.430 85.455 38.600 89.525 ;
      RECT 40.710 85.455 40.880 89.525 ;
      RECT 41.800 85.455 41.970 89.525 ;
      RECT 44.080 85.455 44.250 89.525 ;
      RECT 46.360 85.455 46.530 89.525 ;
      RECT 47.450 85.455 47.620 89.525 ;
      RECT 49.730 85.455 49.900 89.525 ;
      RECT 52.010 85.455 52.180 89.525 ;
      RECT 53.100 85.455 53.270 89.525 ;
      RECT 55.380 85.455 55.550 89.525 ;
      RECT 57.660 85.455 57.830 89.525 ;
      RECT 58.750 85.455 58.920 89.525 ;
      RECT 61.030 85.455 61.200 89.525 ;
      RECT 64.760 85.490 64.930 89.660 ;
      RECT 66.040 85.490 66.210 89.660 ;
      RECT 67.130 85.490 67.300 89.660 ;
      RECT 68.410 85.490 68.580 89.660 ;
      RECT 69.690 85.490 69.860 89.660 ;
      RECT 70.780 85.490 70.950 89.660 ;
      RECT 72.060 85.490 72.230 89.660 ;
      RECT 73.340 85.490 73.510 89.660 ;
      RECT 74.430 85.490 74.600 89.660 ;
      RECT 75.710 85.490 75.880 89.660 ;
      RECT 76.990 85.490 77.160 89.660 ;
      RECT 78.080 85.490 78.250 89.660 ;
      RECT 79.360 85.490 79.530 89.660 ;
      RECT 80.640 85.490 80.810 89.660 ;
      RECT 81.730 85.490 81.900 89.660 ;
      RECT 83.010 85.490 83.180 89.660 ;
      RECT 84.290 85.490 84.460 89.660 ;
      RECT 85.380 85.490 85.550 89.660 ;
      RECT 86.660 85.490 86.830 89.660 ;
      RECT 87.940 85.490 88.110 89.660 ;
      RECT 89.030 85.490 89.200 89.660 ;
      RECT 90.310 85.490 90.480 89.660 ;
      RECT 10.120 89.725 12.690 89.895 ;
      RECT 13.490 89.725 18.340 89.895 ;
      RECT 19.140 89.725 23.990 89.895 ;
      RECT 24.790 89.725 29.640 89.895 ;
      RECT 30.440 89.725 35.290 89.895 ;
      RECT 36.090 89.725 40.940 89.895 ;
      RECT 41.740 89.725 46.590 89.895 ;
      RECT 47.390 89.725 52.240 89.895 ;
      RECT 53.040 89.725 57.890 89.895 ;
      RECT 58.690 89.725 61.260 89.895 ;
      RECT 64.700 89.895 66.270 90.065 ;
      RECT 67.070 89.895 69.920 90.065 ;
      RECT 70.720 89.895 73.570 90.065 ;
      RECT 74.370 89.895 77.220 90.065 ;
      RECT 78.020 89.895 80.870 90.065 ;
      RECT 81.670 89.895 84.520 90.065 ;
      RECT 85.320 89.895 88.170 90.065 ;
      RECT 88.970 89.895 90.540 90.065 ;
      RECT 9.200 90.130 61.890 90.420 ;
      RECT 63.780 90.300 91.170 90.590 ;
      RECT 9.200 93.950 54.920 94.240 ;
      RECT 9.200 94.240 9.490 100.510 ;
      RECT 54.630 94.240 54.920 100.800 ;
      RECT 10.180 94.870 10.350 99.775 ;
      RECT 10.960 94.870 11.130 99.775 ;
      RECT 11.740 94.870 11.910 99.775 ;
      RECT 12.520 94.870 12.690 99.775 ;
      RECT 13.300 94.870 13.470 99.775 ;
      RECT 14.080 94.870 14.250 99.775 ;
      RECT 15.170 94.870 15.340 99.870 ;
      RECT 19.450 94.870 19.620 99.870 ;
      RECT 20.540 94.870 20.710 99.870 ;
      RECT 24.820 94.870 24.990 99.870 ;
      RECT 29.100 94.870 29.270 99.870 ;
      RECT 30.190 94.870 30.360 99.870 ;
      RECT 34.470 94.870 34.640 99.870 ;
      RECT 38.750 94.870 38.920 99.870 ;
      RECT 39.840 94.870 40.010 99.870 ;
      RECT 44.120 94.870 44.290 99.870 ;
      RECT 48.400 94.870 48.570 99.870 ;
      RECT 49.490 94.870 49.660 99.870 ;
      RECT 53.770 94.870 53.940 99.870 ;
      RECT 10.120 100.010 14.310 100.180 ;
      RECT 15.110 100.105 19.680 100.275 ;
      RECT 20.480 100.105 29.330 100.275 ;
      RECT 30.130 100.105 38.980 100.275 ;
      RECT 39.780 100.105 48.630 100.275 ;
      RECT 49.430 100.105 54.000 100.275 ;
      RECT 9.200 100.510 54.630 100.800 ;
      RECT 9.200 105.080 50.350 105.370 ;
      RECT 9.200 105.370 9.490 107.060 ;
      RECT 50.060 105.370 50.350 107.350 ;
      RECT 10.180 106.000 10.350 106.420 ;
      RECT 22.460 106.000 22.630 106.420 ;
      RECT 23.550 106.000 23.720 106.420 ;
      RECT 35.830 106.000 36.000 106.420 ;
      RECT 36.920 106.000 37.090 106.420 ;
      RECT 49.200 106.000 49.370 106.420 ;
      RECT 10.120 106.655 22.690 106.825 ;
      RECT 23.490 106.655 36.060 106.825 ;
      RECT 36.860 106.655 49.430 106.825 ;
      RECT 9.200 107.060 50.060 107.350 ;
    LAYER met1 ;
      RECT 9.200 1.000 15.610 1.290 ;
      RECT 10.135 1.520 14.675 1.780 ;
      RECT 10.135 1.780 10.395 6.920 ;
      RECT 14.415 1.920 14.675 6.920 ;
      RECT 10.100 7.125 14.710 7.385 ;
      RECT 0.640 8.250 61.785 8.510 ;
      RECT 9.200 9.450 114.050 9.740 ;
      RECT 10.135 9.970 112.855 10.230 ;
      RECT 112.855 9.970 113.115 15.370 ;
      RECT 10.135 10.230 10.395 15.370 ;
      RECT 18.695 10.230 18.955 15.370 ;
      RECT 27.255 10.230 27.515 15.370 ;
      RECT 35.815 10.230 36.075 15.370 ;
      RECT 44.375 10.230 44.635 15.370 ;
      RECT 52.935 10.230 53.195 15.370 ;
      RECT 61.495 10.230 61.755 15.370 ;
      RECT 70.055 10.230 70.315 15.370 ;
      RECT 78.615 10.230 78.875 15.370 ;
      RECT 87.175 10.230 87.435 15.370 ;
      RECT 95.735 10.230 95.995 15.370 ;
      RECT 104.295 10.230 104.555 15.370 ;
      RECT 14.415 10.370 14.675 15.370 ;
      RECT 22.975 10.370 23.235 15.370 ;
      RECT 31.535 10.370 31.795 15.370 ;
      RECT 40.095 10.370 40.355 15.370 ;
      RECT 48.655 10.370 48.915 15.370 ;
      RECT 57.215 10.370 57.475 15.370 ;
      RECT 65.775 10.370 66.035 15.370 ;
      RECT 74.335 10.370 74.595 15.370 ;
      RECT 82.895 10.370 83.155 15.370 ;
      RECT 91.455 10.370 91.715 15.370 ;
      RECT 100.015 10.370 100.275 15.370 ;
      RECT 108.575 10.370 108.835 15.370 ;
      RECT 10.135 15.575 113.115 15.835 ;
      RECT 0.640 16.700 12.565 16.960 ;
      RECT 1.840 17.160 61.785 17.420 ;
      RECT 6.040 17.620 61.365 17.880 ;
      RECT 9.200 18.280 15.610 18.570 ;
      RECT 10.135 18.800 14.675 19.060 ;
      RECT 10.135 19.060 10.395 24.200 ;
      RECT 14.415 19.200 14.675 24.200 ;
      RECT 10.100 24.405 14.710 24.665 ;
      RECT 0.640 25.530 51.085 25.790 ;
      RECT 6.040 25.990 14.705 26.250 ;
      RECT 9.200 26.730 92.650 27.020 ;
      RECT 10.135 27.250 91.715 27.510 ;
      RECT 10.135 27.510 10.395 32.650 ;
      RECT 18.695 27.510 18.955 32.650 ;
      RECT 27.255 27.510 27.515 32.650 ;
      RECT 35.815 27.510 36.075 32.650 ;
      RECT 44.375 27.510 44.635 32.650 ;
      RECT 52.935 27.510 53.195 32.650 ;
      RECT 61.495 27.510 61.755 32.650 ;
      RECT 70.055 27.510 70.315 32.650 ;
      RECT 78.615 27.510 78.875 32.650 ;
      RECT 87.175 27.510 87.435 32.650 ;
      RECT 14.415 27.650 14.675 32.650 ;
      RECT 22.975 27.650 23.235 32.650 ;
      RECT 31.535 27.650 31.795 32.650 ;
      RECT 40.095 27.650 40.355 32.650 ;
      RECT 48.655 27.650 48.915 32.650 ;
      RECT 57.215 27.650 57.475 32.650 ;
      RECT 65.775 27.650 66.035 32.650 ;
      RECT 74.335 27.650 74.595 32.650 ;
      RECT 82.895 27.650 83.155 32.650 ;
      RECT 91.455 27.650 91.715 32.650 ;
      RECT 10.100 32.855 91.750 33.115 ;
      RECT 0.640 33.980 51.505 34.240 ;
      RECT 6.040 34.440 50.665 34.700 ;
      RECT 7.840 34.900 113.850 35.160 ;
      RECT 9.200 35.560 92.650 35.850 ;
      RECT 10.135 36.080 91.715 36.340 ;
      RECT 10.135 36.340 10.395 41.480 ;
      RECT 18.695 36.340 18.955 41.480 ;
      RECT 27.255 36.340 27.515 41.480 ;
      RECT 35.815 36.340 36.075 41.480 ;
      RECT 44.375 36.340 44.635 41.480 ;
      RECT 52.935 36.340 53.195 41.480 ;
      RECT 61.495 36.340 61.755 41.480 ;
      RECT 70.055 36.340 70.315 41.480 ;
      RECT 78.615 36.340 78.875 41.480 ;
      RECT 87.175 36.340 87.435 41.480 ;
      RECT 14.415 36.480 14.675 41.480 ;
      RECT 22.975 36.480 23.235 41.480 ;
      RECT 31.535 36.480 31.795 41.480 ;
      RECT 40.095 36.480 40.355 41.480 ;
      RECT 48.655 36.480 48.915 41.480 ;
      RECT 57.215 36.480 57.475 41.480 ;
      RECT 65.775 36.480 66.035 41.480 ;
      RECT 74.335 36.480 74.595 41.480 ;
      RECT 82.895 36.480 83.155 41.480 ;
      RECT 91.455 36.480 91.715 41.480 ;
      RECT 10.100 41.685 91.750 41.945 ;
      RECT 0.640 42.810 49.540 43.070 ;
      RECT 4.840 43.270 63.575 43.530 ;
      RECT 6.040 43.730 51.085 43.990 ;
      RECT 7.840 44.190 53.225 44.450 ;
      RECT 9.200 44.850 89.560 45.140 ;
      RECT 10.135 45.370 14.675 45.630 ;
      RECT 15.505 45.370 18.045 45.630 ;
      RECT 18.875 45.370 37.115 45.630 ;
      RECT 37.115 45.370 37.375 50.770 ;
      RECT 38.205 45.370 88.365 45.630 ;
      RECT 88.365 45.370 88.625 50.770 ;
      RECT 10.135 45.630 10.395 50.770 ;
      RECT 15.505 45.630 15.765 50.770 ;
      RECT 18.875 45.630 19.135 50.770 ;
      RECT 23.435 45.630 23.695 50.770 ;
      RECT 27.995 45.630 28.255 50.770 ;
      RECT 32.555 45.630 32.815 50.770 ;
      RECT 38.205 45.630 38.465 50.770 ;
      RECT 42.765 45.630 43.025 50.770 ;
      RECT 47.325 45.630 47.585 50.770 ;
      RECT 51.885 45.630 52.145 50.770 ;
      RECT 56.445 45.630 56.705 50.770 ;
      RECT 61.005 45.630 61.265 50.770 ;
      RECT 65.565 45.630 65.825 50.770 ;
      RECT 70.125 45.630 70.385 50.770 ;
      RECT 74.685 45.630 74.945 50.770 ;
      RECT 79.245 45.630 79.505 50.770 ;
      RECT 83.805 45.630 84.065 50.770 ;
      RECT 14.415 45.770 14.675 50.770 ;
      RECT 17.785 45.770 18.045 50.770 ;
      RECT 21.155 45.770 21.415 50.770 ;
      RECT 25.715 45.770 25.975 50.770 ;
      RECT 30.275 45.770 30.535 50.770 ;
      RECT 34.835 45.770 35.095 50.770 ;
      RECT 40.485 45.770 40.745 50.770 ;
      RECT 45.045 45.770 45.305 50.770 ;
      RECT 49.605 45.770 49.865 50.770 ;
      RECT 54.165 45.770 54.425 50.770 ;
      RECT 58.725 45.770 58.985 50.770 ;
      RECT 63.285 45.770 63.545 50.770 ;
      RECT 67.845 45.770 68.105 50.770 ;
      RECT 72.405 45.770 72.665 50.770 ;
      RECT 76.965 45.770 77.225 50.770 ;
      RECT 81.525 45.770 81.785 50.770 ;
      RECT 86.085 45.770 86.345 50.770 ;
      RECT 10.100 50.975 14.710 51.235 ;
      RECT 15.505 50.975 18.045 51.235 ;
      RECT 18.800 50.975 37.450 51.235 ;
      RECT 38.205 50.975 88.625 51.235 ;
      RECT 0.640 52.100 33.945 52.360 ;
      RECT 4.240 52.560 63.575 52.820 ;
      RECT 4.840 53.020 34.365 53.280 ;
      RECT 5.440 53.480 63.155 53.740 ;
      RECT 9.200 54.140 59.210 54.430 ;
      RECT 10.135 54.660 58.275 54.920 ;
      RECT 10.135 54.920 10.395 60.060 ;
      RECT 14.695 54.920 14.955 60.060 ;
      RECT 19.255 54.920 19.515 60.060 ;
      RECT 23.815 54.920 24.075 60.060 ;
      RECT 28.375 54.920 28.635 60.060 ;
      RECT 32.935 54.920 33.195 60.060 ;
      RECT 37.495 54.920 37.755 60.060 ;
      RECT 42.055 54.920 42.315 60.060 ;
      RECT 46.615 54.920 46.875 60.060 ;
      RECT 51.175 54.920 51.435 60.060 ;
      RECT 55.735 54.920 55.995 60.060 ;
      RECT 12.415 55.060 12.675 60.060 ;
      RECT 16.975 55.060 17.235 60.060 ;
      RECT 21.535 55.060 21.795 60.060 ;
      RECT 26.095 55.060 26.355 60.060 ;
      RECT 30.655 55.060 30.915 60.060 ;
      RECT 35.215 55.060 35.475 60.060 ;
      RECT 39.775 55.060 40.035 60.060 ;
      RECT 44.335 55.060 44.595 60.060 ;
      RECT 48.895 55.060 49.155 60.060 ;
      RECT 53.455 55.060 53.715 60.060 ;
      RECT 58.015 55.060 58.275 60.060 ;
      RECT 10.120 60.265 58.290 60.525 ;
      RECT 0.640 61.390 65.775 61.650 ;
      RECT 4.240 61.850 35.505 62.110 ;
      RECT 4.840 62.310 34.365 62.570 ;
      RECT 5.440 62.770 33.945 63.030 ;
      RECT 9.200 63.430 67.320 63.720 ;
      RECT 62.475 63.945 64.015 64.205 ;
      RECT 64.845 63.945 65.105 65.355 ;
      RECT 65.105 63.945 66.385 64.205 ;
      RECT 10.135 63.950 58.275 64.210 ;
      RECT 59.105 63.950 61.645 64.210 ;
      RECT 62.475 64.205 62.735 74.355 ;
      RECT 10.135 64.210 10.395 69.350 ;
      RECT 14.695 64.210 14.955 69.350 ;
      RECT 19.255 64.210 19.515 69.350 ;
      RECT 23.815 64.210 24.075 69.350 ;
      RECT 28.375 64.210 28.635 69.350 ;
      RECT 32.935 64.210 33.195 69.350 ;
      RECT 37.495 64.210 37.755 69.350 ;
      RECT 42.055 64.210 42.315 69.350 ;
      RECT 46.615 64.210 46.875 69.350 ;
      RECT 51.175 64.210 51.435 69.350 ;
      RECT 55.735 64.210 55.995 69.350 ;
      RECT 59.105 64.210 59.365 69.350 ;
      RECT 63.755 64.345 64.015 74.355 ;
      RECT 66.125 64.345 66.385 65.355 ;
      RECT 12.415 64.350 12.675 69.350 ;
      RECT 16.975 64.350 17.235 69.350 ;
      RECT 21.535 64.350 21.795 69.350 ;
      RECT 26.095 64.350 26.355 69.350 ;
      RECT 30.655 64.350 30.915 69.350 ;
      RECT 35.215 64.350 35.475 69.350 ;
      RECT 39.775 64.350 40.035 69.350 ;
      RECT 44.335 64.350 44.595 69.350 ;
      RECT 48.895 64.350 49.155 69.350 ;
      RECT 53.455 64.350 53.715 69.350 ;
      RECT 58.015 64.350 58.275 69.350 ;
      RECT 61.385 64.350 61.645 69.350 ;
      RECT 64.845 65.555 66.385 65.815 ;
      RECT 10.120 69.555 58.290 69.815 ;
      RECT 59.105 69.555 61.645 69.815 ;
      RECT 62.475 74.555 64.015 74.815 ;
      RECT 0.640 75.680 61.675 75.940 ;
      RECT 2.440 76.140 65.775 76.400 ;
      RECT 4.240 76.600 66.415 76.860 ;
      RECT 5.440 77.060 34.365 77.320 ;
      RECT 6.040 77.520 63.405 77.780 ;
      RECT 9.200 78.180 94.170 78.510 ;
      RECT 9.200 78.510 9.530 80.880 ;
      RECT 93.840 78.510 94.170 81.210 ;
      RECT 10.010 78.990 12.170 80.400 ;
      RECT 20.270 78.990 22.430 80.400 ;
      RECT 23.790 78.990 25.950 80.400 ;
      RECT 91.200 78.990 93.360 80.400 ;
      RECT 9.200 80.880 93.840 81.210 ;
      RECT 0.640 81.610 60.135 81.870 ;
      RECT 1.240 82.070 89.915 82.330 ;
      RECT 1.840 82.530 55.625 82.790 ;
      RECT 4.840 82.990 92.440 83.250 ;
      RECT 6.640 83.450 21.510 83.710 ;
      RECT 7.240 83.910 11.250 84.170 ;
      RECT 9.200 84.570 62.180 84.860 ;
      RECT 63.780 84.570 91.460 84.860 ;
      RECT 64.715 85.050 66.255 85.310 ;
      RECT 67.085 85.050 69.905 85.310 ;
      RECT 70.735 85.050 73.555 85.310 ;
      RECT 74.385 85.050 77.205 85.310 ;
      RECT 78.035 85.050 80.855 85.310 ;
      RECT 81.685 85.050 84.505 85.310 ;
      RECT 85.335 85.050 88.155 85.310 ;
      RECT 88.985 85.050 90.525 85.310 ;
      RECT 10.135 85.090 12.675 85.350 ;
      RECT 13.505 85.090 18.065 85.350 ;
      RECT 18.065 85.090 18.325 89.490 ;
      RECT 19.155 85.090 23.715 85.350 ;
      RECT 23.715 85.090 23.975 89.490 ;
      RECT 24.805 85.090 29.365 85.350 ;
      RECT 29.365 85.090 29.625 89.490 ;
      RECT 30.455 85.090 35.015 85.350 ;
      RECT 35.015 85.090 35.275 89.490 ;
      RECT 36.105 85.090 40.665 85.350 ;
      RECT 40.665 85.090 40.925 89.490 ;
      RECT 41.755 85.090 46.315 85.350 ;
      RECT 46.315 85.090 46.575 89.490 ;
      RECT 47.405 85.090 51.965 85.350 ;
      RECT 51.965 85.090 52.225 89.490 ;
      RECT 53.055 85.090 57.615 85.350 ;
      RECT 57.615 85.090 57.875 89.490 ;
      RECT 58.705 85.090 61.245 85.350 ;
      RECT 64.715 85.310 64.975 89.700 ;
      RECT 67.085 85.310 67.345 89.700 ;
      RECT 69.645 85.310 69.905 89.700 ;
      RECT 70.735 85.310 70.995 89.700 ;
      RECT 73.295 85.310 73.555 89.700 ;
      RECT 74.385 85.310 74.645 89.700 ;
      RECT 76.945 85.310 77.205 89.700 ;
      RECT 78.035 85.310 78.295 89.700 ;
      RECT 80.595 85.310 80.855 89.700 ;
      RECT 81.685 85.310 81.945 89.700 ;
      RECT 84.245 85.310 84.505 89.700 ;
      RECT 85.335 85.310 85.595 89.700 ;
      RECT 87.895 85.310 88.155 89.700 ;
      RECT 88.985 85.310 89.245 89.700 ;
      RECT 10.135 85.350 10.395 89.490 ;
      RECT 13.505 85.350 13.765 89.490 ;
      RECT 19.155 85.350 19.415 89.490 ;
      RECT 24.805 85.350 25.065 89.490 ;
      RECT 30.455 85.350 30.715 89.490 ;
      RECT 36.105 85.350 36.365 89.490 ;
      RECT 41.755 85.350 42.015 89.490 ;
      RECT 47.405 85.350 47.665 89.490 ;
      RECT 53.055 85.350 53.315 89.490 ;
      RECT 58.705 85.350 58.965 89.490 ;
      RECT 65.995 85.450 66.255 89.700 ;
      RECT 68.365 85.450 68.625 89.700 ;
      RECT 72.015 85.450 72.275 89.700 ;
      RECT 75.665 85.450 75.925 89.700 ;
      RECT 79.315 85.450 79.575 89.700 ;
      RECT 82.965 85.450 83.225 89.700 ;
      RECT 86.615 85.450 86.875 89.700 ;
      RECT 90.265 85.450 90.525 89.700 ;
      RECT 12.415 85.490 12.675 89.490 ;
      RECT 15.785 85.490 16.045 89.490 ;
      RECT 21.435 85.490 21.695 89.490 ;
      RECT 27.085 85.490 27.345 89.490 ;
      RECT 32.735 85.490 32.995 89.490 ;
      RECT 38.385 85.490 38.645 89.490 ;
      RECT 44.035 85.490 44.295 89.490 ;
      RECT 49.685 85.490 49.945 89.490 ;
      RECT 55.335 85.490 55.595 89.490 ;
      RECT 60.985 85.490 61.245 89.490 ;
      RECT 10.135 89.695 12.675 89.955 ;
      RECT 13.430 89.695 18.400 89.955 ;
      RECT 19.080 89.695 24.050 89.955 ;
      RECT 24.730 89.695 29.700 89.955 ;
      RECT 30.380 89.695 35.350 89.955 ;
      RECT 36.030 89.695 41.000 89.955 ;
      RECT 41.680 89.695 46.650 89.955 ;
      RECT 47.330 89.695 52.300 89.955 ;
      RECT 52.980 89.695 57.950 89.955 ;
      RECT 58.705 89.695 61.245 89.955 ;
      RECT 64.715 89.865 66.255 90.125 ;
      RECT 67.085 89.865 69.905 90.125 ;
      RECT 70.735 89.865 73.555 90.125 ;
      RECT 74.385 89.865 77.205 90.125 ;
      RECT 78.035 89.865 80.855 90.125 ;
      RECT 81.685 89.865 84.505 90.125 ;
      RECT 85.335 89.865 88.155 90.125 ;
      RECT 88.985 89.865 90.525 90.125 ;
      RECT 1.000 90.990 55.205 91.250 ;
      RECT 1.000 91.450 49.555 91.710 ;
      RECT 0.640 91.910 61.275 92.170 ;
      RECT 1.240 92.370 90.555 92.630 ;
      RECT 6.640 92.830 86.905 93.090 ;
      RECT 15.755 93.290 86.485 93.550 ;
      RECT 9.200 93.950 54.920 94.240 ;
      RECT 10.135 94.435 14.295 94.695 ;
      RECT 15.125 94.470 19.665 94.730 ;
      RECT 20.495 94.470 29.055 94.730 ;
      RECT 29.055 94.470 29.315 99.870 ;
      RECT 30.145 94.470 38.705 94.730 ;
      RECT 38.705 94.470 38.965 99.870 ;
      RECT 39.795 94.470 48.355 94.730 ;
      RECT 48.355 94.470 48.615 99.870 ;
      RECT 49.445 94.470 53.985 94.730 ;
      RECT 10.135 94.695 10.395 99.805 ;
      RECT 11.695 94.695 11.955 99.805 ;
      RECT 13.255 94.695 13.515 99.805 ;
      RECT 15.125 94.730 15.385 99.870 ;
      RECT 20.495 94.730 20.755 99.870 ;
      RECT 30.145 94.730 30.405 99.870 ;
      RECT 39.795 94.730 40.055 99.870 ;
      RECT 49.445 94.730 49.705 99.870 ;
      RECT 10.915 94.835 11.175 99.805 ;
      RECT 12.475 94.835 12.735 99.805 ;
      RECT 14.035 94.835 14.295 99.805 ;
      RECT 19.405 94.870 19.665 99.870 ;
      RECT 24.775 94.870 25.035 99.870 ;
      RECT 34.425 94.870 34.685 99.870 ;
      RECT 44.075 94.870 44.335 99.870 ;
      RECT 53.725 94.870 53.985 99.870 ;
      RECT 10.090 99.980 14.340 100.240 ;
      RECT 15.090 100.075 19.700 100.335 ;
      RECT 20.440 100.075 29.370 100.335 ;
      RECT 30.090 100.075 39.020 100.335 ;
      RECT 39.740 100.075 48.670 100.335 ;
      RECT 49.410 100.075 54.020 100.335 ;
      RECT 1.240 101.200 54.015 101.460 ;
      RECT 3.040 101.660 43.305 101.920 ;
      RECT 3.640 102.120 29.935 102.380 ;
      RECT 4.240 102.580 43.945 102.840 ;
      RECT 5.440 103.040 25.065 103.300 ;
      RECT 6.040 103.500 44.365 103.760 ;
      RECT 6.640 103.960 12.345 104.220 ;
      RECT 7.840 104.420 12.765 104.680 ;
      RECT 9.200 105.080 50.350 105.370 ;
      RECT 10.135 105.600 10.395 106.420 ;
      RECT 10.395 105.600 22.675 105.860 ;
      RECT 23.505 105.600 23.765 106.420 ;
      RECT 23.765 105.600 36.045 105.860 ;
      RECT 36.875 105.600 37.135 106.420 ;
      RECT 37.135 105.600 49.415 105.860 ;
      RECT 22.415 106.000 22.675 106.420 ;
      RECT 35.785 106.000 36.045 106.420 ;
      RECT 49.155 106.000 49.415 106.420 ;
      RECT 10.135 106.625 22.675 106.885 ;
      RECT 23.505 106.625 36.045 106.885 ;
      RECT 36.875 106.625 49.415 106.885 ;
      RECT 0.640 107.750 43.305 108.010 ;
      RECT 2.440 108.210 49.445 108.470 ;
      RECT 3.040 108.670 36.075 108.930 ;
      RECT 3.640 109.130 22.705 109.390 ;
    LAYER met2 ;
      RECT 0.670 0.140 0.930 108.040 ;
      RECT 11.855 0.140 12.115 1.305 ;
      RECT 12.275 0.140 12.535 1.810 ;
      RECT 7.750 1.990 8.250 2.490 ;
      RECT 7.870 2.490 8.130 104.710 ;
      RECT 14.385 4.290 14.705 4.550 ;
      RECT 14.415 4.550 14.675 8.540 ;
      RECT 12.275 7.095 12.535 8.540 ;
      RECT 61.075 8.220 61.335 9.755 ;
      RECT 61.495 8.220 61.755 10.260 ;
      RECT 14.385 12.740 108.865 13.000 ;
      RECT 61.495 13.000 61.755 17.450 ;
      RECT 61.075 15.545 61.335 17.910 ;
      RECT 11.855 16.670 12.115 18.585 ;
      RECT 12.275 16.670 12.535 19.090 ;
      RECT 1.870 17.130 2.130 82.820 ;
      RECT 6.070 17.590 6.330 103.790 ;
      RECT 14.385 21.570 14.705 21.830 ;
      RECT 14.415 21.830 14.675 26.280 ;
      RECT 12.275 24.375 12.535 26.280 ;
      RECT 50.375 25.500 50.635 27.035 ;
      RECT 50.795 25.500 51.055 27.540 ;
      RECT 7.150 28.335 7.650 28.835 ;
      RECT 7.270 28.835 7.530 84.200 ;
      RECT 14.385 30.020 91.745 30.280 ;
      RECT 52.935 30.280 53.195 35.190 ;
      RECT 50.375 32.825 50.635 34.730 ;
      RECT 50.795 33.950 51.055 36.370 ;
      RECT 51.215 33.950 51.475 35.865 ;
      RECT 14.385 38.850 91.745 39.110 ;
      RECT 52.935 39.110 53.195 44.480 ;
      RECT 50.795 41.655 51.055 44.020 ;
      RECT 12.275 42.780 12.535 45.660 ;
      RECT 16.645 42.780 16.905 45.660 ;
      RECT 27.995 42.780 28.255 45.660 ;
      RECT 49.250 42.780 49.510 45.155 ;
      RECT 4.870 43.240 5.130 83.280 ;
      RECT 63.285 43.240 63.545 45.660 ;
      RECT 14.385 48.140 14.705 48.400 ;
      RECT 17.755 48.140 18.075 48.400 ;
      RECT 21.125 48.140 35.125 48.400 ;
      RECT 40.455 48.140 86.375 48.400 ;
      RECT 14.415 48.400 14.675 52.390 ;
      RECT 17.785 48.400 18.045 52.390 ;
      RECT 27.995 48.400 28.255 53.770 ;
      RECT 63.285 48.400 63.545 52.850 ;
      RECT 12.275 50.945 12.535 52.390 ;
      RECT 16.645 50.945 16.905 52.390 ;
      RECT 27.575 50.945 27.835 53.770 ;
      RECT 62.865 50.945 63.125 53.770 ;
      RECT 33.655 52.070 33.915 54.445 ;
      RECT 4.270 52.530 4.530 102.870 ;
      RECT 34.075 52.990 34.335 54.950 ;
      RECT 5.470 53.450 5.730 103.330 ;
      RECT 12.385 57.430 58.305 57.690 ;
      RECT 35.215 57.690 35.475 62.140 ;
      RECT 33.655 60.235 33.915 63.060 ;
      RECT 38.130 61.360 38.390 63.735 ;
      RECT 60.245 61.360 60.505 64.240 ;
      RECT 63.115 61.360 63.375 64.235 ;
      RECT 65.485 61.360 65.745 64.235 ;
      RECT 34.075 62.280 34.335 64.240 ;
      RECT 66.095 64.720 66.415 64.980 ;
      RECT 66.125 64.980 66.385 76.890 ;
      RECT 65.485 65.525 65.745 76.430 ;
      RECT 12.385 66.720 58.305 66.980 ;
      RECT 61.355 66.720 61.675 66.980 ;
      RECT 35.215 66.980 35.475 76.890 ;
      RECT 61.385 66.980 61.645 75.970 ;
      RECT 63.725 69.220 64.045 69.480 ;
      RECT 63.755 69.480 64.015 76.430 ;
      RECT 34.075 69.525 34.335 77.350 ;
      RECT 60.245 69.525 60.505 75.970 ;
      RECT 63.115 74.525 63.375 77.810 ;
      RECT 51.555 75.650 51.815 78.505 ;
      RECT 2.470 76.110 2.730 108.500 ;
      RECT 10.960 79.535 11.220 84.200 ;
      RECT 21.220 79.535 21.480 83.740 ;
      RECT 24.740 79.535 25.000 81.900 ;
      RECT 92.150 79.535 92.410 83.280 ;
      RECT 11.380 81.580 11.640 85.380 ;
      RECT 35.560 81.580 35.820 84.875 ;
      RECT 59.845 81.580 60.105 85.380 ;
      RECT 1.270 82.040 1.530 110.050 ;
      RECT 65.355 82.040 65.615 85.340 ;
      RECT 68.365 82.040 68.625 85.340 ;
      RECT 72.015 82.040 72.275 85.340 ;
      RECT 75.665 82.040 75.925 85.340 ;
      RECT 77.490 82.040 77.750 84.875 ;
      RECT 79.315 82.040 79.575 85.340 ;
      RECT 82.965 82.040 83.225 85.340 ;
      RECT 86.615 82.040 86.875 85.340 ;
      RECT 89.625 82.040 89.885 85.340 ;
      RECT 15.785 82.500 16.045 85.380 ;
      RECT 21.640 82.500 21.900 85.380 ;
      RECT 27.085 82.500 27.345 85.380 ;
      RECT 32.735 82.500 32.995 85.380 ;
      RECT 38.385 82.500 38.645 85.380 ;
      RECT 44.035 82.500 44.295 85.380 ;
      RECT 49.685 82.500 49.945 85.380 ;
      RECT 55.335 82.500 55.595 85.380 ;
      RECT 6.670 83.420 6.930 104.250 ;
      RECT 12.385 87.360 12.705 87.620 ;
      RECT 15.755 87.360 16.075 87.620 ;
      RECT 21.405 87.360 21.725 87.620 ;
      RECT 27.055 87.360 27.375 87.620 ;
      RECT 32.705 87.360 33.025 87.620 ;
      RECT 38.355 87.360 38.675 87.620 ;
      RECT 44.005 87.360 44.325 87.620 ;
      RECT 49.655 87.360 49.975 87.620 ;
      RECT 55.305 87.360 55.625 87.620 ;
      RECT 60.955 87.360 61.275 87.620 ;
      RECT 65.965 87.445 66.285 87.705 ;
      RECT 68.335 87.445 68.655 87.705 ;
      RECT 71.985 87.445 72.305 87.705 ;
      RECT 75.635 87.445 75.955 87.705 ;
      RECT 79.285 87.445 79.605 87.705 ;
      RECT 82.935 87.445 83.255 87.705 ;
      RECT 86.585 87.445 86.905 87.705 ;
      RECT 90.235 87.445 90.555 87.705 ;
      RECT 12.415 87.620 12.675 92.200 ;
      RECT 15.785 87.620 16.045 93.580 ;
      RECT 21.435 87.620 21.695 93.120 ;
      RECT 27.085 87.620 27.345 93.120 ;
      RECT 32.735 87.620 32.995 93.580 ;
      RECT 38.385 87.620 38.645 93.580 ;
      RECT 44.035 87.620 44.295 93.120 ;
      RECT 49.685 87.620 49.945 93.120 ;
      RECT 55.335 87.620 55.595 93.580 ;
      RECT 60.985 87.620 61.245 92.200 ;
      RECT 65.995 87.705 66.255 92.660 ;
      RECT 68.365 87.705 68.625 93.580 ;
      RECT 72.015 87.705 72.275 93.120 ;
      RECT 75.665 87.705 75.925 93.580 ;
      RECT 79.315 87.705 79.575 93.120 ;
      RECT 82.965 87.705 83.225 93.580 ;
      RECT 86.615 87.705 86.875 93.120 ;
      RECT 90.265 87.705 90.525 92.660 ;
      RECT 11.275 89.665 11.535 92.200 ;
      RECT 15.365 89.665 15.625 91.280 ;
      RECT 21.015 89.665 21.275 91.740 ;
      RECT 26.665 89.665 26.925 91.740 ;
      RECT 32.315 89.665 32.575 91.280 ;
      RECT 37.965 89.665 38.225 91.280 ;
      RECT 43.615 89.665 43.875 91.740 ;
      RECT 49.265 89.665 49.525 91.740 ;
      RECT 54.915 89.665 55.175 91.280 ;
      RECT 59.845 89.665 60.105 92.200 ;
      RECT 65.355 89.835 65.615 92.660 ;
      RECT 67.945 89.835 68.205 93.580 ;
      RECT 71.595 89.835 71.855 93.580 ;
      RECT 75.245 89.835 75.505 93.580 ;
      RECT 78.895 89.835 79.155 93.580 ;
      RECT 82.545 89.835 82.805 93.580 ;
      RECT 86.195 89.835 86.455 93.580 ;
      RECT 89.625 89.835 89.885 92.660 ;
      RECT 11.995 92.340 12.255 94.725 ;
      RECT 17.265 92.340 17.525 94.760 ;
      RECT 24.775 92.340 25.035 94.760 ;
      RECT 31.895 92.340 32.155 94.255 ;
      RECT 34.425 92.340 34.685 94.760 ;
      RECT 44.455 92.340 44.715 94.760 ;
      RECT 51.585 92.340 51.845 94.760 ;
      RECT 10.885 97.190 14.325 97.450 ;
      RECT 19.375 97.240 19.695 97.500 ;
      RECT 24.745 97.240 25.065 97.500 ;
      RECT 34.395 97.240 34.715 97.500 ;
      RECT 44.045 97.240 44.365 97.500 ;
      RECT 53.695 97.240 54.015 97.500 ;
      RECT 12.475 97.450 12.735 104.710 ;
      RECT 19.405 97.500 19.665 101.490 ;
      RECT 24.775 97.500 25.035 103.330 ;
      RECT 34.425 97.500 34.685 102.870 ;
      RECT 44.075 97.500 44.335 103.790 ;
      RECT 53.725 97.500 53.985 101.490 ;
      RECT 12.055 99.950 12.315 104.250 ;
      RECT 17.265 100.045 17.525 101.490 ;
      RECT 24.355 100.045 24.615 102.870 ;
      RECT 34.005 100.045 34.265 102.870 ;
      RECT 43.655 100.045 43.915 102.870 ;
      RECT 51.585 100.045 51.845 101.490 ;
      RECT 16.275 101.170 16.535 105.890 ;
      RECT 29.225 101.170 29.485 105.385 ;
      RECT 3.070 101.630 3.330 108.960 ;
      RECT 43.015 101.630 43.275 105.890 ;
      RECT 3.670 102.090 3.930 109.420 ;
      RECT 29.645 102.090 29.905 105.890 ;
      RECT 22.385 106.080 22.705 106.340 ;
      RECT 35.755 106.080 36.075 106.340 ;
      RECT 49.125 106.080 49.445 106.340 ;
      RECT 22.415 106.340 22.675 109.420 ;
      RECT 35.785 106.340 36.045 108.960 ;
      RECT 49.155 106.340 49.415 108.500 ;
      RECT 16.275 106.595 16.535 108.040 ;
      RECT 29.645 106.595 29.905 108.040 ;
      RECT 43.015 106.595 43.275 108.040 ;
    LAYER met3 ;
      RECT 9.200 1.600 39.075 30.475 ;
      RECT 7.750 1.990 9.200 2.490 ;
      RECT 7.150 28.335 7.650 29.585 ;
    LAYER met4 ;
      RECT 10.340 1.740 38.935 30.335 ;
      RECT 7.150 29.085 10.340 29.585 ;
  END
END sensor_buffer

END LIBRARY
