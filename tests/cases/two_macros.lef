VERSION 5.8 ;

SITE pad_site
  CLASS PAD ;
  SIZE 1.000 BY 180.000 ;
END pad_site

MACRO wide_pad
  CLASS PAD ;
  SIZE 120.000 BY 180.000 ;
END wide_pad

MACRO narrow_pad
  CLASS PAD ;
  SIZE 40.000 BY 90.000 ;
END narrow_pad

END LIBRARY
