VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO two_pin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN two_pin 0.000 0.000 ;
  SIZE 10.000 BY 8.000 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.500 0.500 3.850 ;
    END
  END inp
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.500 4.000 10.000 4.300 ;
    END
  END out
  OBS
    LAYER li1 ;
      RECT 2.000 1.000 2.170 7.000 ;
    LAYER met1 ;
      RECT 0.500 3.500 4.000 3.850 ;
    LAYER met2 ;
      RECT 6.000 4.000 9.500 4.300 ;
  END
END two_pin

END LIBRARY
