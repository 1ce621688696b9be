//==============================================================================
// lame_resonator.va   Lame-mode resonator bench model
//==============================================================================

`include "constants.vams"
`include "disciplines.vams"

// The motional charge of each half is the terminal xp (xn), a node to ground
// at charge/cm, because OpenVAF drops the initial condition of idt. A bench
// starts the differential mode with .ic v(xp)=i0*q*rm v(xn)=-i0*q*rm.
module lame_resonator(drive_p, drive_n, sense_p, sense_n, xp, xn);
  inout drive_p, drive_n, sense_p, sense_n, xp, xn;
  electrical drive_p, drive_n, sense_p, sense_n, xp, xn;
  electrical mp, mn;

  //----------------------------------------------------------------------------
  // Parameters
  //----------------------------------------------------------------------------
  parameter real f0    = 17.93e6 from (0:inf);
  parameter real q     = 889539  from (0:inf);
  parameter real rm    = 35e3    from (0:inf);
  parameter real c0    = 30e-15  from [0:inf);
  parameter real cf    = 10e-15  from [0:inf);
  // kappa is df/f0 and rnl the relative change of rm, both at the reference
  // displacement, which is the charge of 100 mV across 8.8 kOhm at resonance.
  // rm follows the square of the displacement's amplitude, so a sinusoid
  // sees rm*(1 + rnl) at the reference exactly; rnl may be negative, and rm
  // must stay positive over the amplitudes that a bench reaches.
  parameter real kappa = 0.56e-6;
  parameter real rnl   = 0;

  real w0, lm, cm, rhalf, qref;
  real ip, in, xrp, xrn, arp, arn;

  analog begin
    w0    = 2*`M_PI*f0;
    lm    = q*rm/w0;
    cm    = 1/(w0*q*rm);
    rhalf = rm/2;

    // Transduction scales as 1/sqrt(rm), so the charge at the reference
    // displacement falls as rm rises and kappa holds per displacement.
    qref  = 0.1/8.8e3/w0*sqrt(8.8e3/rm);

    //--------------------------------------------------------------------------
    // Motional current and displacement
    //--------------------------------------------------------------------------
    ip  = V(mp)/rhalf;
    in  = V(mn)/rhalf;
    xrp = cm*V(xp)/qref;
    xrn = cm*V(xn)/qref;

    // squared amplitude of the displacement, from charge and current
    arp = xrp*xrp + (ip/(w0*qref))*(ip/(w0*qref));
    arn = xrn*xrn + (in/(w0*qref))*(in/(w0*qref));

    I(mp) <+ ip - cm*ddt(V(xp));
    I(mn) <+ in - cm*ddt(V(xn));

    //--------------------------------------------------------------------------
    // Motional branches, rm/2, lm/2 and 2*cm each
    //--------------------------------------------------------------------------
    I(drive_p, sense_p) <+ ip;
    I(drive_n, sense_n) <+ in;

    // KVL of each half is held at its charge node, so the current (mp, mn) is
    // zero at the operating point and .ic sets the charge alone.
    I(xp) <+ (rhalf*(1 + rnl*arp)*ip + ddt(lm/2*ip)
              + V(xp)/2*(1 + 8.0/3.0*kappa*xrp*xrp) - V(drive_p, sense_p))/rhalf;
    I(xn) <+ (rhalf*(1 + rnl*arn)*in + ddt(lm/2*in)
              + V(xn)/2*(1 + 8.0/3.0*kappa*xrn*xrn) - V(drive_n, sense_n))/rhalf;

    //--------------------------------------------------------------------------
    // Electrode and feedthrough capacitance
    //--------------------------------------------------------------------------
    I(drive_p) <+ c0*ddt(V(drive_p));
    I(drive_n) <+ c0*ddt(V(drive_n));
    I(sense_p) <+ c0*ddt(V(sense_p));
    I(sense_n) <+ c0*ddt(V(sense_n));
    I(drive_p, sense_p) <+ cf*ddt(V(drive_p, sense_p));
    I(drive_n, sense_n) <+ cf*ddt(V(drive_n, sense_n));
  end
endmodule
