# macros hand-written for the LEF area tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE coresite
  CLASS CORE ;
  SIZE 0.054 BY 0.270 ;
END coresite

MACRO WIDE
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN WIDE 0 0 ;
  SIZE 0.324 BY 0.27 ;
  SITE coresite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER M1 ;
        RECT 0.072 0.07 0.09 0.2 ;
    END
  END A
END WIDE

MACRO NOBY
  CLASS CORE ;
  SIZE 0.324 0.27 ;
END NOBY

MACRO NOSIZE
  CLASS CORE ;
END NOSIZE

MACRO TWICE
  SIZE 0.108 BY 0.27 ;
  SIZE 0.216 BY 0.27 ;
END TWICE

MACRO FLAT
  SIZE 0.108 BY 0 ;
END FLAT

END LIBRARY
