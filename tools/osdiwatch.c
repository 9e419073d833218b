/*
 * osdiwatch: a diagnostic for channel-level 'timestep too small' stops. Preloaded into ngspice, it
 * wraps the eval function of every OSDI model that ngspice loads (the kit's PSP, r3_cmc ...) and
 * reports on standard error:
 *   - OSDIWATCH NONFINITE: the first evaluations whose residuals are not finite, with the instance,
 *     the time and every node voltage of that instance, now and at its last finite evaluation;
 *   - OSDIWATCH WILD: the first 20 evaluations with a node voltage beyond +-OW_VMAX volts (a Newton
 *     iterate far outside the supplies);
 *   - OWITER: inside the window OW_W0..OW_W1 (seconds of transient time), one line per Newton
 *     iteration: time point, step, iteration count, and the largest |V| seen with its instance.
 * Unlike a floating-point trap, it names the first device whose result is NaN, not the first
 * invalid operation (PSP performs harmless ones all the time).
 *
 * Build:  gcc -O2 -shared -fPIC -o osdiwatch.so tools/osdiwatch.c -ldl
 * Use:    OW_AFTER=20e-6 OW_VMAX=6 [OW_W0=... OW_W1=...] LD_PRELOAD=$PWD/osdiwatch.so ngspice -b run.sp
 *         (run.sp as signoff wrote it; SPICE_USERINIT_DIR set as signoff does). OW_AFTER skips the
 *         power-up, where large iterates are expected.
 * The OSDI descriptor fields used are those of the OSDI 0.3/0.4 layout up to eval. x86-64 Linux.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>
#include <stdbool.h>

typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct { SimParas paras; double abstime; double *prev_solve; double *prev_state; double *next_state; uint32_t flags; } SimInfo;
typedef struct { char *name; char *units; char *residual_units; uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off; bool is_flow; } Node;
typedef struct {
  char *name; uint32_t num_nodes, num_terminals; Node *nodes;
  uint32_t num_jacobian_entries; void *jacobian_entries;
  uint32_t num_collapsible; void *collapsible; uint32_t collapsed_offset;
  void *noise_sources; uint32_t num_noise_src;
  uint32_t num_params, num_instance_params, num_opvars; void *param_opvar;
  uint32_t node_mapping_offset, jacobian_ptr_resist_offset, num_states, state_idx_off, bound_step_offset, instance_size, model_size;
  void *access, *setup_model, *setup_instance;
  uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
} Desc;
typedef struct { uint32_t kind; char *name; } Handle;

#define MAXD 16
static Desc *descs[MAXD]; static uint32_t (*real_eval[MAXD])(void*,void*,void*,SimInfo*);
static int ndesc;
static double vmax = 8.0, t_after = 0, w0 = 1, w1 = 0;
static void *first_inst; static double cur_t = -1, prev_t = -1; static int iter;
static double it_max; static const char *it_inst; static const char *it_node;

static int nwild, reported;
#define HS 8192
static struct { void *inst; double v[16]; double t; } last[HS];

static int slot(void *inst) {
  uintptr_t h = ((uintptr_t)inst >> 4) % HS;
  while (last[h].inst && last[h].inst != inst) h = (h + 1) % HS;
  last[h].inst = inst; return (int)h;
}

#define WRAP(k) static uint32_t ev##k(void *h, void *i, void *m, SimInfo *s) { return common(k, h, i, m, s); }
static uint32_t common(int k, void *h, void *inst, void *model, SimInfo *s) {
  uint32_t r = real_eval[k](h, inst, model, s);
  Desc *d = descs[k];
  if ((s->flags & 8192) && s->abstime >= w0 && s->abstime <= w1) {
    if (!first_inst) first_inst = inst;
    if (inst == first_inst) {
      if (iter > 0) fprintf(stderr, "OWITER t=%.15g step=%.4g iter=%d max|V|=%.4g at %s %s\n", cur_t, cur_t - prev_t, iter, it_max, it_inst ? it_inst : "-", it_node ? it_node : "-");
      if (s->abstime != cur_t) { if (cur_t >= 0 && s->abstime > cur_t) prev_t = cur_t; cur_t = s->abstime; iter = 0; }
      iter++; it_max = 0;
    }
    uint32_t *mp = (uint32_t *)((char *)inst + d->node_mapping_offset);
    for (uint32_t n = 0; n < d->num_nodes && n < 16; n++) { double v = fabs(s->prev_solve[mp[n]]); if (!(v <= it_max)) { it_max = v; it_inst = ((Handle *)h)->name; it_node = d->nodes[n].name; } }
  }
  if (reported > 3 || !(s->flags & 8192) || s->abstime < t_after) return r;
  uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
  int bad = 0;
  for (uint32_t n = 0; n < d->num_nodes; n++) {
    if (d->nodes[n].resist_residual_off != UINT32_MAX && !isfinite(*(double *)((char *)inst + d->nodes[n].resist_residual_off))) bad = 1;
    if (d->nodes[n].react_residual_off != UINT32_MAX && !isfinite(*(double *)((char *)inst + d->nodes[n].react_residual_off))) bad = 1;
  }
  int nn = d->num_nodes < 16 ? d->num_nodes : 16, sl = slot(inst);
  int wild = 0, vin = 1;
  for (int n = 0; n < nn; n++) { double v = s->prev_solve[map[n]]; if (!isfinite(v)) vin = 0; if (fabs(v) > vmax) wild = 1; }
  if (bad || (wild && nwild < 20)) {
    const char *nm = ((Handle *)h)->name;
    fprintf(stderr, "OSDIWATCH %s t=%.12g inst=%s model=%s inputs_finite=%d\n", bad ? "NONFINITE" : "WILD", s->abstime, nm, d->name, vin);
    for (int n = 0; n < nn; n++)
      fprintf(stderr, "   node %-8s v=%+.6g  last_ok=%+.6g (t=%.12g)\n", d->nodes[n].name, s->prev_solve[map[n]], last[sl].v[n], last[sl].t);
    if (bad) reported++; else nwild++;
  }
  if (!bad && vin) { for (int n = 0; n < nn; n++) last[sl].v[n] = s->prev_solve[map[n]]; last[sl].t = s->abstime; }
  return r;
}
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7) WRAP(8) WRAP(9) WRAP(10) WRAP(11) WRAP(12) WRAP(13) WRAP(14) WRAP(15)
static uint32_t (*wraps[MAXD])(void*,void*,void*,SimInfo*) = {ev0,ev1,ev2,ev3,ev4,ev5,ev6,ev7,ev8,ev9,ev10,ev11,ev12,ev13,ev14,ev15};

void *dlopen(const char *f, int fl) {
  static void *(*rd)(const char *, int);
  if (!rd) { rd = dlsym(RTLD_NEXT, "dlopen"); char *e = getenv("OW_VMAX"); if (e) vmax = atof(e); e = getenv("OW_AFTER"); if (e) t_after = atof(e); e = getenv("OW_W0"); if (e) w0 = atof(e); e = getenv("OW_W1"); if (e) w1 = atof(e); }
  void *h = rd(f, fl);
  if (h && f && strstr(f, ".osdi")) {
    uint32_t *nd = dlsym(h, "OSDI_NUM_DESCRIPTORS"), *sz = dlsym(h, "OSDI_DESCRIPTOR_SIZE");
    char *base = dlsym(h, "OSDI_DESCRIPTORS");
    if (nd && sz && base) for (uint32_t i = 0; i < *nd && ndesc < MAXD; i++) {
      Desc *d = (Desc *)(base + i * *sz);
      long pg = sysconf(_SC_PAGESIZE); uintptr_t a = (uintptr_t)&d->eval & ~(pg - 1);
      mprotect((void *)a, 2 * pg, PROT_READ | PROT_WRITE);
      descs[ndesc] = d; real_eval[ndesc] = d->eval; d->eval = wraps[ndesc];
      fprintf(stderr, "OSDIWATCH wrapped %s from %s\n", d->name, f); ndesc++;
    }
  }
  return h;
}
