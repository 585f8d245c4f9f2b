# Bootstrap switch layout: driver row ring spacing

With an inner width of 6.6 um, the tap ring of the driver row (`xmo`, `xdbp`, `xdap`) stood 0.155 um from the diffusion of its outer strips, and both rule decks flagged diffusion-to-tap spacing (difftap.3, 0.27 um). Row centres its strips and leaves no margin of its own, so the row's width must exceed the strips' width by 0.54 um or more. The driver row is now 7.4 um wide.
