* smooth resistive switches in the places of the ladder that no cell takes

* the smooth switch law passes eps/(2 ron) at zero bias, which keeps Newton steps small
b1p ref x1p i={(v(ref,x1p)+sqrt(v(ref,x1p)*v(ref,x1p)+eps*eps))/(2*ron)}
b2p x1p y1p i={(v(x1p,y1p)+sqrt(v(x1p,y1p)*v(x1p,y1p)+eps*eps))/(2*ron)}
b3p y1p x2p i={(v(y1p,x2p)+sqrt(v(y1p,x2p)*v(y1p,x2p)+eps*eps))/(2*ron)}
b4p x2p vst i={(v(x2p,vst)+sqrt(v(x2p,vst)*v(x2p,vst)+eps*eps))/(2*ron)}
b1n x1n ref i={(v(x1n,ref)+sqrt(v(x1n,ref)*v(x1n,ref)+eps*eps))/(2*ron)}
b2n y1n x1n i={(v(y1n,x1n)+sqrt(v(y1n,x1n)*v(y1n,x1n)+eps*eps))/(2*ron)}
