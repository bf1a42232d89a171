/* =============================================================================
 * realloc_fill.c  Test aid: realloc hands out memory that reads {ONE, STRONG}
 * =============================================================================
 *
 * Loaded with LD_PRELOAD into ngspice by tests/test_cosim_shim.py. Every byte
 * that realloc adds to a block is overwritten with pairs of 32-bit words
 * {1, 0}, the layout of a Digital_t {ONE, STRONG}. Memory that a program
 * allocates and never sets then reads as "driven high" everywhere, which is
 * the worst case for a d_cosim record of driven outputs that is left unset.
 */

#define _GNU_SOURCE
#include <dlfcn.h>
#include <malloc.h>
#include <stddef.h>
#include <stdint.h>

static void *(*next_realloc)(void *, size_t);

void *realloc(void *block, size_t size) {
  if (!next_realloc)
    next_realloc = (void *(*)(void *, size_t))dlsym(RTLD_NEXT, "realloc");
  size_t kept = block ? malloc_usable_size(block) : 0;
  void *grown = next_realloc(block, size);
  if (grown && size > kept) {
    int32_t *word = grown;
    for (size_t i = (kept + 7) / 8 * 2; i + 1 < size / 4; i += 2) {
      word[i] = 1;      /* state ONE */
      word[i + 1] = 0;  /* strength STRONG */
    }
  }
  return grown;
}
