VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO {{ name }}
  CLASS BLOCK ;
  ORIGIN {{ origin[0] }} {{ origin[1] }} ;
  FOREIGN {{ name }} ;
  SIZE {{ size[0] }} BY {{ size[1] }} ;
  SYMMETRY X Y ;
{% for pin in pins %}  PIN {{ pin.name }}
    DIRECTION {{ pin.direction }} ;
    USE {{ pin.use }} ;
    PORT
{% for layer, box in pin.shapes %}      LAYER {{ layer }} ;
        RECT {{ box | join(" ") }} ;
{% endfor %}    END
  END {{ pin.name }}
{% endfor %}  OBS
{% for layer, box in obstructions %}    LAYER {{ layer }} ;
      RECT {{ box | join(" ") }} ;
{% endfor %}  END
END {{ name }}
END LIBRARY
