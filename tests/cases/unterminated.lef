# a string left open on line 3
VERSION 5.8 ;
BUSBITCHARS "[] ;
MACRO WIDE
  SIZE 0.324 BY 0.27 ;
END WIDE
